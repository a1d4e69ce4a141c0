"""Device placement by CP-SAT: order, flip, diffusion sharing and hardening spacing per region.

A cell is bands of regions; a region is one row of folded devices inside a guard ring. The
model below reads as LibreCell's SMT placer does: variables, then each constraint under a
comment saying what it forbids, then the objectives in priority order (region width, then net
spans). Only an OPTIMAL status passes; every other status raises SolveError.
"""

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ortools.sat.python import cp_model


@dataclass(frozen=True)
class Dev:
    name: str
    region: str
    s: str
    g: str
    d: str
    fingers: int
    finger_w_nm: int
    l_nm: int


@dataclass(frozen=True)
class Region:
    name: str
    band: int
    x0_nm: int | None       # given for the first region of a band only; later regions follow on
    xmax_nm: int
    activ_edge_y_nm: int    # the Activ edge on the gate-strip side
    grows: int              # +1: Activ above the edge (PMOS); -1: below it (NMOS)
    supply: str


@dataclass(frozen=True)
class Pin:
    net: str
    x_nm: int
    region: str


@dataclass(frozen=True)
class Rules:
    sd_nm: int
    gap_nm: int
    wide_gap_nm: int
    band_sep_nm: int
    pin_margin_nm: int
    stub_clear_nm: int
    sens_nm: int
    # Metal2 columns between bands lie on this grid; 0 leaves them out of the model. With
    # columns in, every region is wide enough to hold a legal column for each net that
    # crosses the bands, so routing never lacks a candidate.
    col_pitch_nm: int = 0


@dataclass(frozen=True)
class Problem:
    cell: str
    regions: tuple[Region, ...]
    devices: tuple[Dev, ...]
    pins: tuple[Pin, ...]
    sensitive: tuple[tuple[str, str], ...]
    rules: Rules


@dataclass(frozen=True)
class Limit:
    """A solver budget as counts, never seconds: each solve stage gets the whole budget."""
    det_time: float | None = 20.0
    conflicts: int | None = None
    seed: int = 7


@dataclass(frozen=True)
class Placed:
    name: str
    region: str
    x_nm: int       # left Activ edge
    flip: bool
    order: int      # 0 = leftmost in its row
    join: str       # to its left neighbour: "start", "share", "gap" or "wide_gap"


@dataclass(frozen=True)
class Placement:
    cell: str
    devices: tuple[Placed, ...]                 # in the problem's device order
    extents_nm: dict[str, tuple[int, int]]      # region -> (left, right)
    width_sum_nm: int
    span_sum_nm: int
    det_time: float                             # both stages, the solver's deterministic time
    wall_s: float = field(compare=False)        # a benchmark figure, never a gate
    columns_nm: dict = field(default_factory=dict)  # (net, band-0 region, band-1 region) -> x

    def device(self, name: str) -> Placed:
        return next(p for p in self.devices if p.name == name)

    def row(self, region: str) -> tuple[str, ...]:
        placed = sorted((p for p in self.devices if p.region == region), key=lambda p: p.order)
        return tuple(p.name for p in placed)


@dataclass(frozen=True)
class Terminal:
    net: str
    region: str
    x_nm: int       # centre
    kind: str       # "sd" or "g"
    stub: bool      # False only for an S/D on the region's supply (it meets the ring)
    device: str     # a shared strip is listed once, under its left device
    index: int      # k = 0..2*fingers from the left; odd k is a gate


@dataclass(frozen=True)
class Diffusion:
    net: str
    region: str
    device: str
    index: int
    x0_nm: int
    y0_nm: int
    x1_nm: int
    y1_nm: int


class SolveError(RuntimeError):
    """The solver did not prove an optimum; the message names the cell, stage and status."""


class CaseError(ValueError):
    """A case or intent file could not be read; the message names the file."""


# ---- terminal geometry (pure; brute.py uses these too) -------------------------------------

def width_x_nm(dev: Dev, sd_nm: int) -> int:
    return (dev.fingers + 1) * sd_nm + dev.fingers * dev.l_nm


def strip_offset_nm(dev: Dev, j: int, sd_nm: int) -> int:
    """Centre of S/D strip j from the device's left Activ edge."""
    return j * (sd_nm + dev.l_nm) + sd_nm // 2


def gate_offset_nm(dev: Dev, i: int, sd_nm: int) -> int:
    """Centre of gate i from the device's left Activ edge."""
    return i * (sd_nm + dev.l_nm) + sd_nm + dev.l_nm // 2


def terminal_offset_nm(dev: Dev, k: int, sd_nm: int) -> int:
    return gate_offset_nm(dev, (k - 1) // 2, sd_nm) if k % 2 else strip_offset_nm(dev, k // 2, sd_nm)


def strip_is_source(j: int, flip: bool) -> bool:
    return (j % 2 == 0) != flip


def strip_net(dev: Dev, j: int, flip: bool) -> str:
    return dev.s if strip_is_source(j, flip) else dev.d


def activ_y_nm(region: Region, dev: Dev) -> tuple[int, int]:
    edge = region.activ_edge_y_nm
    if region.grows > 0:
        return edge, edge + dev.finger_w_nm
    return edge - dev.finger_w_nm, edge


def sens_dx_nm(sens_nm: int, dy_nm: int) -> int:
    """Least integer edge-to-edge x gap that keeps two boxes dy apart in y at least sens apart
    (Euclidean, as a DRC separation check measures); 0 when dy alone is enough."""
    rest = sens_nm * sens_nm - dy_nm * dy_nm
    return math.isqrt(rest - 1) + 1 if rest > 0 else 0


def steps_nm(rules: Rules) -> dict[str, int]:
    """From the left neighbour's right Activ edge to the right neighbour's left one, per join."""
    return {"share": -rules.sd_nm, "gap": rules.gap_nm, "wide_gap": rules.wide_gap_nm}


def supply_nets(problem: Problem) -> frozenset[str]:
    return frozenset(r.supply for r in problem.regions)


def column_keys(problem: Problem) -> list[tuple[str, str, str]]:
    """(net, band-0 region, band-1 region) for each net with stubs in both: a gate, or an
    S/D off the region's supply. Which strip carries a net depends on flip, but some strip
    always does, so this is known before placing."""
    if not problem.rules.col_pitch_nm:
        return []
    supply = {r.name: r.supply for r in problem.regions}
    present = set()
    for d in problem.devices:
        present.add((d.g, d.region))
        for net in (d.s, d.d):
            if net != supply[d.region]:
                present.add((net, d.region))
    low = [r.name for r in problem.regions if r.band == 0]
    high = [r.name for r in problem.regions if r.band == 1]
    nets = sorted({n for n, _ in present})
    return [(n, a, b) for n in nets for a in low for b in high if (n, a) in present and (n, b) in present]


def region_of(problem: Problem, name: str) -> Region:
    return next(r for r in problem.regions if r.name == name)


# ---- problem checks ---------------------------------------------------------------------

def check_problem(problem: Problem) -> None:
    """Raise ValueError naming the cell for a problem the model cannot state."""
    cell, rules = problem.cell, problem.rules

    def fail(why: str) -> None:
        raise ValueError(f"{cell}: {why}")

    names = [r.name for r in problem.regions]
    if len(set(names)) != len(names):
        fail("two regions share a name")
    bands = [r.band for r in problem.regions]
    if bands != sorted(bands):
        fail("regions must be listed in band order")
    for i, r in enumerate(problem.regions):
        first = i == 0 or problem.regions[i - 1].band != r.band
        if first and r.x0_nm is None:
            fail(f"region {r.name} is the first of band {r.band} and needs x0_nm")
        if not first and r.x0_nm is not None:
            fail(f"region {r.name} follows another in band {r.band}; its start is not given")
        if r.grows not in (1, -1):
            fail(f"region {r.name}: grows must be +1 or -1")
        if not any(d.region == r.name for d in problem.devices):
            fail(f"region {r.name} holds no device")
    dev_names = [d.name for d in problem.devices]
    if len(set(dev_names)) != len(dev_names):
        fail("two devices share a name")
    for d in problem.devices:
        if d.region not in names:
            fail(f"device {d.name} is in unknown region {d.region}")
        if d.fingers < 1 or d.finger_w_nm <= 0 or d.l_nm <= 0:
            fail(f"device {d.name}: fingers, finger_w_nm and l_nm must be positive")
        if d.l_nm % 2:
            fail(f"device {d.name}: l_nm must be even so gate centres fall on whole nm")
    for p in problem.pins:
        if p.region not in names:
            fail(f"pin {p.net} is in unknown region {p.region}")
    for a, b in problem.sensitive:
        if a == b:
            fail(f"sensitive pair ({a}, {b}) names one net twice")
    if rules.sd_nm <= 0 or rules.sd_nm % 2:
        fail("sd_nm must be positive and even so strip centres fall on whole nm")
    if not 0 <= rules.gap_nm < rules.wide_gap_nm:
        fail("need 0 <= gap_nm < wide_gap_nm")


# ---- model --------------------------------------------------------------------------------

class _Vars:
    """The model's variables, by name; filled once in _variables()."""

    def __init__(self) -> None:
        self.x: dict[str, cp_model.IntVar] = {}
        self.flip: dict[str, cp_model.IntVar] = {}
        self.first: dict[str, cp_model.IntVar] = {}
        self.next: dict[tuple[str, str], cp_model.IntVar] = {}
        self.join: dict[tuple[str, str, str], cp_model.IntVar] = {}
        self.start: dict[str, object] = {}
        self.right: dict[str, cp_model.IntVar] = {}
        self.left: dict[tuple[str, str], object] = {}      # made on demand by _left_of()
        self.col_k: dict[tuple[str, str, str], cp_model.IntVar] = {}  # column x / col_pitch
        self.col: dict[tuple[str, str, str], object] = {}  # column x, col_pitch * col_k


def _neg(lit):
    if lit is True or lit is False:
        return not lit
    return lit.Not()


def _enforce(model: cp_model.CpModel, lits, build) -> None:
    """Add build() under the conjunction of lits; constant literals fold away."""
    if any(lit is False for lit in lits):
        return
    live = [lit for lit in lits if lit is not True]
    if not live:
        build()
        return
    build().OnlyEnforceIf(live)


def _forbid(model: cp_model.CpModel, lits) -> None:
    """Forbid the conjunction of lits."""
    if any(lit is False for lit in lits):
        return
    model.AddBoolOr([_neg(lit) for lit in lits if lit is not True])


def _source_lit(v: _Vars, dev: Dev, j: int):
    """True exactly when strip j of dev carries its S net."""
    flip = v.flip[dev.name]
    return flip.Not() if j % 2 == 0 else flip


def _strip_on(v: _Vars, dev: Dev, j: int, nets) -> object:
    """Literal: strip j of dev carries one of nets."""
    s, d = dev.s in nets, dev.d in nets
    if s and d:
        return True
    if not s and not d:
        return False
    src = _source_lit(v, dev, j)
    return src if s else src.Not()


def _variables(model: cp_model.CpModel, problem: Problem) -> _Vars:
    v, rules = _Vars(), problem.rules
    lo_nm = min([0] + [r.x0_nm for r in problem.regions if r.x0_nm is not None])
    hi_nm = max(r.xmax_nm for r in problem.regions)
    for dev in problem.devices:
        v.x[dev.name] = model.NewIntVar(lo_nm, hi_nm, f"x_{dev.name}")
        v.flip[dev.name] = model.NewBoolVar(f"flip_{dev.name}")
        v.first[dev.name] = model.NewBoolVar(f"first_{dev.name}")
    for r in problem.regions:
        devs = [d for d in problem.devices if d.region == r.name]
        for a in devs:
            for b in devs:
                if a is b:
                    continue
                v.next[a.name, b.name] = model.NewBoolVar(f"next_{a.name}_{b.name}")
                kinds = ["gap", "wide_gap"]
                if a.finger_w_nm == b.finger_w_nm:
                    kinds.append("share")
                for kind in kinds:
                    v.join[a.name, b.name, kind] = model.NewBoolVar(f"{kind}_{a.name}_{b.name}")
        v.right[r.name] = model.NewIntVar(lo_nm, hi_nm, f"right_{r.name}")
    for i, r in enumerate(problem.regions):
        first = i == 0 or problem.regions[i - 1].band != r.band
        v.start[r.name] = r.x0_nm if first else v.right[problem.regions[i - 1].name] + rules.band_sep_nm
    pitch = rules.col_pitch_nm
    for key in column_keys(problem):
        k = model.NewIntVar(-(-lo_nm // pitch), hi_nm // pitch, "col_" + "_".join(key))
        v.col_k[key] = k
        v.col[key] = k * pitch
    return v


def _row_chain(model: cp_model.CpModel, v: _Vars, problem: Problem) -> None:
    """Forbids a row that is not one left-to-right chain: every device has exactly one left
    neighbour (or starts the row) and one right neighbour (or ends it), with no loop."""
    for r in problem.regions:
        devs = [d.name for d in problem.devices if d.region == r.name]
        node = {name: i + 1 for i, name in enumerate(devs)}
        arcs = []
        for name in devs:
            arcs.append((0, node[name], v.first[name]))
            arcs.append((node[name], 0, model.NewBoolVar(f"last_{name}")))
        for (a, b), lit in v.next.items():
            if a in node:
                arcs.append((node[a], node[b], lit))
        model.AddCircuit(arcs)


def _twins_in_order(model: cp_model.CpModel, v: _Vars, problem: Problem) -> None:
    """Forbids two interchangeable devices (one region, one gate net, the same S/D nets in
    either order, the same fingers and sizes) standing in the opposite order to their listing:
    swapping them (and flipping both) gives the same cell, so only one order need be searched."""
    def shape(d: Dev):
        return d.region, d.g, frozenset((d.s, d.d)), d.fingers, d.finger_w_nm, d.l_nm
    seen: dict[tuple, Dev] = {}
    for d in problem.devices:
        key = shape(d)
        if key in seen:
            model.Add(v.x[seen[key].name] < v.x[d.name])
        seen[key] = d


def _row_start(model: cp_model.CpModel, v: _Vars, problem: Problem) -> None:
    """Forbids a first device away from its region's start."""
    for dev in problem.devices:
        model.Add(v.x[dev.name] == v.start[dev.region]).OnlyEnforceIf(v.first[dev.name])


def _neighbour_steps(model: cp_model.CpModel, v: _Vars, problem: Problem) -> None:
    """Forbids neighbours that neither share a strip nor stand exactly gap or wide_gap apart."""
    rules = problem.rules
    devs = {d.name: d for d in problem.devices}
    for (a, b), lit in v.next.items():
        kinds = {k: var for (p, q, k), var in v.join.items() if (p, q) == (a, b)}
        model.Add(sum(kinds.values()) == lit)
        step = steps_nm(rules)
        width = width_x_nm(devs[a], rules.sd_nm)
        for kind, var in kinds.items():
            model.Add(v.x[b] == v.x[a] + width + step[kind]).OnlyEnforceIf(var)


def _shared_strip_one_net(model: cp_model.CpModel, v: _Vars, problem: Problem) -> None:
    """Forbids sharing a strip between two neighbours flipped so that the touching strips carry
    different nets (LibreCell's "flipped this way, these two may not be shared neighbours")."""
    devs = {d.name: d for d in problem.devices}
    for (a, b, kind), share in v.join.items():
        if kind != "share":
            continue
        left, right = devs[a], devs[b]
        for flip_a in (False, True):
            for flip_b in (False, True):
                if strip_net(left, left.fingers, flip_a) == strip_net(right, 0, flip_b):
                    continue
                lit_a = v.flip[a] if flip_a else v.flip[a].Not()
                lit_b = v.flip[b] if flip_b else v.flip[b].Not()
                _forbid(model, [share, lit_a, lit_b])


def _row_end(v: _Vars, problem: Problem, region: str):
    """The last Activ edge of a row, linear in the joins: the widths of its devices plus one
    step per neighbour pair (-sd shared, else gap or wide_gap) after its start."""
    rules = problem.rules
    step = steps_nm(rules)
    devs = {d.name: d for d in problem.devices if d.region == region}
    widths = sum(width_x_nm(d, rules.sd_nm) for d in devs.values())
    return v.start[region] + widths + sum(step[k] * var for (a, _, k), var in v.join.items() if a in devs)


def _region_extent(model: cp_model.CpModel, v: _Vars, problem: Problem) -> None:
    """Forbids a region reaching past xmax, and a pin (with its margin) left of the region's
    start; the region's right end is the last Activ edge or a pin's margin, whichever is further."""
    rules = problem.rules
    for r in problem.regions:
        row_end = _row_end(v, problem, r.name)
        # Redundant with the chain, for the bound: no device reaches past the row's end.
        for d in problem.devices:
            if d.region == r.name:
                model.Add(v.x[d.name] + width_x_nm(d, rules.sd_nm) <= row_end)
        pins = [p for p in problem.pins if p.region == r.name]
        cols = [x for key, x in v.col.items() if r.name in key[1:]]
        model.AddMaxEquality(v.right[r.name], [row_end] + [p.x_nm + rules.pin_margin_nm for p in pins]
                             + [x + rules.pin_margin_nm for x in cols])
        model.Add(v.right[r.name] <= r.xmax_nm)
        for p in pins:
            model.Add(v.start[r.name] <= p.x_nm - rules.pin_margin_nm)
        for x in cols:
            model.Add(v.start[r.name] <= x - rules.pin_margin_nm)


def _keep_stubs_clear(model: cp_model.CpModel, v: _Vars, problem: Problem, regions, x, tag: str) -> None:
    """Forbids any stub in regions within stub_clear (centre to centre) of a vertical Metal2
    wire at x (a constant or a variable). A gate always has a stub; an S/D strip has one unless
    it carries the region's supply, which depends on flip, hence the literal."""
    rules = problem.rules
    for dev in (d for d in problem.devices if d.region in regions):
        supply = region_of(problem, dev.region).supply
        for k in range(2 * dev.fingers + 1):
            if k % 2:
                lit = True
            else:
                lit = _strip_on(v, dev, k // 2, {n for n in (dev.s, dev.d) if n != supply})
            if lit is False:
                continue
            ahead = v.x[dev.name] + terminal_offset_nm(dev, k, rules.sd_nm) - x
            right = model.NewBoolVar(f"{tag}_{dev.name}_{k}")
            _enforce(model, [lit, right], lambda: model.Add(ahead >= rules.stub_clear_nm))
            _enforce(model, [lit, right.Not()], lambda: model.Add(-ahead >= rules.stub_clear_nm))


def _pin_clearance(model: cp_model.CpModel, v: _Vars, problem: Problem) -> None:
    """Forbids any stub within stub_clear (centre to centre) of a pin's column in the pin's
    region: the column crosses that region's rows, and even a stub of its own net closer than
    that leaves a Metal2 notch under Mn.b."""
    for p in problem.pins:
        _keep_stubs_clear(model, v, problem, (p.region,), p.x_nm, f"right_{p.net}")


def _column_clearance(model: cp_model.CpModel, v: _Vars, problem: Problem) -> None:
    """Forbids a column within stub_clear (centre to centre) of any stub or pin in either
    region it joins (its own net's too: a nearer one leaves a Metal2 notch under Mn.b), and two
    columns closer than that: a column crosses both regions' channels."""
    rules = problem.rules
    apart = -(-rules.stub_clear_nm // rules.col_pitch_nm) if v.col else 0   # grid steps
    keys = sorted(v.col_k)
    for i, a in enumerate(keys):
        for b in keys[i + 1:]:
            right = model.NewBoolVar(f"colcol_{'_'.join(a)}_{'_'.join(b)}")
            model.Add(v.col_k[b] - v.col_k[a] >= apart).OnlyEnforceIf(right)
            model.Add(v.col_k[a] - v.col_k[b] >= apart).OnlyEnforceIf(right.Not())
    for (net, a, b), col in v.col.items():
        for p in problem.pins:
            if p.region in (a, b):
                right = model.NewBoolVar(f"colpin_{net}_{a}_{b}_{p.net}")
                model.Add(col - p.x_nm >= rules.stub_clear_nm).OnlyEnforceIf(right)
                model.Add(p.x_nm - col >= rules.stub_clear_nm).OnlyEnforceIf(right.Not())
        _keep_stubs_clear(model, v, problem, (a, b), col, f"colright_{net}_{a}_{b}")


def _left_of(model: cp_model.CpModel, v: _Vars, problem: Problem, a: Dev, b: Dev):
    """A literal, true exactly when a stands left of b in their row (made once per pair)."""
    if (a.name, b.name) not in v.left:
        sd = problem.rules.sd_nm
        lit = model.NewBoolVar(f"left_{a.name}_{b.name}")
        model.Add(v.x[b.name] >= v.x[a.name] + width_x_nm(a, sd) - sd).OnlyEnforceIf(lit)
        model.Add(v.x[a.name] >= v.x[b.name] + width_x_nm(b, sd) - sd).OnlyEnforceIf(lit.Not())
        v.left[a.name, b.name], v.left[b.name, a.name] = lit, lit.Not()
    return v.left[a.name, b.name]


def _sensitive_spacing(model: cp_model.CpModel, v: _Vars, problem: Problem) -> None:
    """Forbids an S/D diffusion of one net of a sensitive pair closer than sens (edge to edge,
    Euclidean) to one of the other net, within a device, a row, or across rows and regions."""
    rules = problem.rules
    if not problem.sensitive:
        return
    region = {r.name: r for r in problem.regions}
    slots = [(d, j) for d in problem.devices for j in range(d.fingers + 1)]
    for i, (d1, j1) in enumerate(slots):
        y1 = activ_y_nm(region[d1.region], d1)
        for d2, j2 in slots[i + 1:]:
            y2 = activ_y_nm(region[d2.region], d2)
            dy = max(0, y2[0] - y1[1], y1[0] - y2[1])
            need = sens_dx_nm(rules.sens_nm, dy)
            if need == 0:
                continue
            pitch = rules.sd_nm + need          # centre to centre for an edge gap of need
            off1, off2 = strip_offset_nm(d1, j1, rules.sd_nm), strip_offset_nm(d2, j2, rules.sd_nm)
            pairs = []
            for a, b in problem.sensitive:
                pairs += [(_strip_on(v, d1, j1, {a}), _strip_on(v, d2, j2, {b})),
                          (_strip_on(v, d1, j1, {b}), _strip_on(v, d2, j2, {a}))]
            pairs = [p for p in pairs if not any(lit is False for lit in p)]
            if not pairs:
                continue
            if d1 is d2:
                if abs(off1 - off2) < pitch:
                    for lits in pairs:
                        _forbid(model, lits)
                continue
            ahead = v.x[d2.name] + off2 - v.x[d1.name] - off1      # signed, centre to centre
            if d1.region == d2.region:
                right = _left_of(model, v, problem, d1, d2)
            else:
                right = model.NewBoolVar(f"right_{d1.name}_{j1}_{d2.name}_{j2}")
            for lits in pairs:
                _enforce(model, [*lits, right], lambda: model.Add(ahead >= pitch))
                _enforce(model, [*lits, right.Not()], lambda: model.Add(-ahead >= pitch))


def _width_sum(v: _Vars, problem: Problem):
    return sum(v.right[r.name] - v.start[r.name] for r in problem.regions)


def _net_ends(v: _Vars, dev: Dev, net: str, sd_nm: int):
    """The leftmost and rightmost x of dev's terminals on net, each linear in x and flip:
    whichever way the device flips, one strip parity carries the net, so no point is
    conditional and the spans below need no enforcement literal."""
    x, flip = v.x[dev.name], v.flip[dev.name]
    ends = []
    if dev.g == net:
        ends.append((x + gate_offset_nm(dev, 0, sd_nm), x + gate_offset_nm(dev, dev.fingers - 1, sd_nm)))
    if net in (dev.s, dev.d):
        left, right = [], []
        for f in (False, True):
            js = [j for j in range(dev.fingers + 1) if strip_net(dev, j, f) == net]
            left.append(strip_offset_nm(dev, js[0], sd_nm))
            right.append(strip_offset_nm(dev, js[-1], sd_nm))
        ends.append((x + left[0] + (left[1] - left[0]) * flip, x + right[0] + (right[1] - right[0]) * flip))
    return ends


def _gate_span_floor_nm(problem: Problem, net: str) -> int:
    floor = 0
    for r in problem.regions:
        devs = [d for d in problem.devices if d.region == r.name and d.g == net]
        if devs:
            gates = sum(d.fingers for d in devs)
            floor = max(floor, (gates - 1) * (problem.rules.sd_nm + min(d.l_nm for d in devs)))
    return floor


def _span_sum(model: cp_model.CpModel, v: _Vars, problem: Problem):
    """Sum over signal nets of (max - min) x over their stub terminals and pins, all regions."""
    supplies = supply_nets(problem)
    lefts: dict[str, list] = {}
    rights: dict[str, list] = {}
    for dev in problem.devices:
        for net in {dev.s, dev.g, dev.d} - supplies:
            for left, right in _net_ends(v, dev, net, problem.rules.sd_nm):
                lefts.setdefault(net, []).append(left)
                rights.setdefault(net, []).append(right)
    for p in problem.pins:
        if p.net not in supplies:
            lefts.setdefault(p.net, []).append(p.x_nm)
            rights.setdefault(p.net, []).append(p.x_nm)
    for (net, _, _), x in v.col.items():
        lefts.setdefault(net, []).append(x)
        rights.setdefault(net, []).append(x)
    lo_nm = min([0] + [p.x_nm for p in problem.pins] + [r.x0_nm for r in problem.regions if r.x0_nm is not None])
    hi_nm = max([r.xmax_nm for r in problem.regions] + [p.x_nm for p in problem.pins])
    total = 0
    for net in sorted(lefts):
        lo = model.NewIntVar(lo_nm, hi_nm, f"lo_{net}")
        hi = model.NewIntVar(lo_nm, hi_nm, f"hi_{net}")
        model.AddMinEquality(lo, lefts[net])
        model.AddMaxEquality(hi, rights[net])
        # Redundant, for the bound: gates of one row never share an x, and two gates stand at
        # least sd + L apart, so n gates of a net in one row span at least (n - 1)(sd + L).
        model.Add(hi - lo >= _gate_span_floor_nm(problem, net))
        total += hi - lo
    return total


def _solver(limit: Limit) -> cp_model.CpSolver:
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = limit.seed
    if limit.det_time is not None:
        solver.parameters.max_deterministic_time = limit.det_time
    if limit.conflicts is not None:
        solver.parameters.max_number_of_conflicts = limit.conflicts
    return solver


def solve_optimal(model: cp_model.CpModel, limit: Limit, cell: str, stage: str):
    """Solve; return (solver, value, wall_s, det_time) or raise SolveError unless OPTIMAL."""
    solver = _solver(limit)
    status = solver.Solve(model)
    if status != cp_model.OPTIMAL:
        why = ""
        if status == cp_model.MODEL_INVALID:
            why = f" ({' '.join(model.Validate().split())})"
        raise SolveError(f"{cell}: {stage}: solver status {solver.StatusName(status)}{why}")
    value = int(round(solver.ObjectiveValue()))
    return solver, value, solver.wall_time, solver.response_proto.deterministic_time


def _build(problem: Problem) -> tuple[cp_model.CpModel, _Vars]:
    model = cp_model.CpModel()
    # Variables: per device x (left Activ edge), flip, whether it starts its row; per ordered
    # pair in a row whether b is a's right neighbour, and how they meet; per region its right end.
    v = _variables(model, problem)
    # Constraints, each forbidding one kind of illegal placement (its docstring says which).
    _row_chain(model, v, problem)               # a row that is not one chain
    _row_start(model, v, problem)               # a first device off the region's start
    _neighbour_steps(model, v, problem)         # neighbours neither sharing nor gap/wide_gap apart
    _shared_strip_one_net(model, v, problem)    # a shared strip of two nets
    _region_extent(model, v, problem)           # a region past xmax; a pin left of its start
    _pin_clearance(model, v, problem)           # any stub near a pin's column
    _column_clearance(model, v, problem)        # a column near any stub, pin or column
    _sensitive_spacing(model, v, problem)       # sensitive diffusions closer than sens
    _twins_in_order(model, v, problem)          # interchangeable devices out of listing order
    return model, v


def place(problem: Problem, limit: Limit = Limit()) -> Placement:
    check_problem(problem)
    model, v = _build(problem)
    # Objective 1: the sum of region widths.
    width_sum = _width_sum(v, problem)
    model.Minimize(width_sum)
    solver, width_nm, wall_1, det_1 = solve_optimal(model, limit, problem.cell, "place width")
    # Objective 2, with the width fixed at its optimum: the sum of net spans. Stage 1's
    # placement is a solution of stage 2, so the search starts from it.
    model.Add(width_sum == width_nm)
    for var in [*v.x.values(), *v.flip.values(), *v.first.values(), *v.next.values(), *v.join.values(),
                *v.col_k.values()]:
        model.AddHint(var, solver.Value(var))
    model.Minimize(_span_sum(model, v, problem))
    solver, span_nm, wall_2, det_2 = solve_optimal(model, limit, problem.cell, "place span")
    return _read_placement(problem, v, solver, width_nm, span_nm, det_1 + det_2, wall_1 + wall_2)


def _read_placement(problem, v, solver, width_nm, span_nm, det_time, wall_s) -> Placement:
    placed = []
    for r in problem.regions:
        devs = sorted((d for d in problem.devices if d.region == r.name), key=lambda d: solver.Value(v.x[d.name]))
        for order, dev in enumerate(devs):
            join = "start"
            if order:
                left = devs[order - 1].name
                join = next(k for (a, b, k), var in v.join.items()
                            if (a, b) == (left, dev.name) and solver.Value(var))
            placed.append(Placed(dev.name, r.name, solver.Value(v.x[dev.name]),
                                 bool(solver.Value(v.flip[dev.name])), order, join))
    by_name = {p.name: p for p in placed}
    extents = {r.name: (solver.Value(v.start[r.name]), solver.Value(v.right[r.name])) for r in problem.regions}
    columns = {key: solver.Value(k) * problem.rules.col_pitch_nm for key, k in v.col_k.items()}
    return Placement(problem.cell, tuple(by_name[d.name] for d in problem.devices), extents,
                     width_nm, span_nm, det_time, wall_s, columns)


# ---- results read back --------------------------------------------------------------------

def terminals(problem: Problem, placement: Placement) -> list[Terminal]:
    """Every terminal, left to right per region; a shared strip once, under its left device."""
    sd = problem.rules.sd_nm
    devs = {d.name: d for d in problem.devices}
    out = []
    for r in problem.regions:
        row = [placement.device(name) for name in placement.row(r.name)]
        for i, p in enumerate(row):
            dev = devs[p.name]
            shared_left = i > 0 and p.join == "share"
            for k in range(2 * dev.fingers + 1):
                if k == 0 and shared_left:
                    continue
                x_nm = p.x_nm + terminal_offset_nm(dev, k, sd)
                if k % 2:
                    out.append(Terminal(dev.g, r.name, x_nm, "g", True, dev.name, k))
                else:
                    net = strip_net(dev, k // 2, p.flip)
                    out.append(Terminal(net, r.name, x_nm, "sd", net != r.supply, dev.name, k))
    return out


def diffusions(problem: Problem, placement: Placement) -> list[Diffusion]:
    """Every S/D diffusion box; a shared strip once, under its left device."""
    half = problem.rules.sd_nm // 2
    devs = {d.name: d for d in problem.devices}
    out = []
    for t in terminals(problem, placement):
        if t.kind != "sd":
            continue
        y0, y1 = activ_y_nm(region_of(problem, t.region), devs[t.device])
        out.append(Diffusion(t.net, t.region, t.device, t.index, t.x_nm - half, y0, t.x_nm + half, y1))
    return out


# ---- case and intent files ----------------------------------------------------------------

_RULE_KEYS = ("sd_nm", "gap_nm", "wide_gap_nm", "band_sep_nm", "pin_margin_nm", "stub_clear_nm", "sens_nm")
_REGION_KEYS = ("name", "band", "xmax_nm", "activ_edge_y_nm", "grows", "supply")
_DEV_KEYS = ("name", "region", "s", "g", "d", "fingers", "finger_w_nm", "l_nm")
_PIN_KEYS = ("net", "x_nm", "region")


_INT_KEYS = ("band", "grows", "fingers", "tracks")
_STR_KEYS = ("cell", "name", "region", "s", "g", "d", "net", "supply")


def _kind(key: str):
    """The type a case key must hold; None for a table or list, checked on its own."""
    if key.endswith("_nm") or key in _INT_KEYS:
        return int
    return str if key in _STR_KEYS else None


def check_table(source, data, keys, where, optional=(), extra=(), typed=True):
    """Check a TOML table has exactly keys (plus optional and extra ones) of the right kind."""
    if not isinstance(data, dict):
        raise CaseError(f"{source}: {where} is not a table")
    unknown = set(data) - set(keys) - set(optional) - set(extra)
    if unknown:
        raise CaseError(f"{source}: {where}: unknown key(s) {sorted(unknown)}")
    missing = [k for k in keys if k not in data]
    if missing:
        raise CaseError(f"{source}: {where}: missing key(s) {missing}")
    for k in list(keys) + [k for k in optional if k in data] if typed else ():
        want = _kind(k)
        if want is not None and type(data[k]) is not want:
            raise CaseError(f"{source}: {where}: {k} must be {want.__name__}")
    return data


def problem_from_toml(data: dict, source: str, extra_top=(), extra_pin=()) -> Problem:
    """Build a Problem from a parsed case; [expect] is allowed and left to the reader of the case."""
    check_table(source, data, ("cell", "rules", "region", "device"), "top level",
                extra=("pin", "sensitive", "expect") + tuple(extra_top), typed=False)
    if type(data["cell"]) is not str:
        raise CaseError(f"{source}: cell must be str")
    rules = Rules(**check_table(source, data["rules"], _RULE_KEYS, "[rules]", optional=("col_pitch_nm",)))
    regions = tuple(Region(x0_nm=r.get("x0_nm"), **{k: r[k] for k in _REGION_KEYS})
                    for r in _tables(source, data, "region", _REGION_KEYS, optional=("x0_nm",)))
    devices = tuple(Dev(**d) for d in _tables(source, data, "device", _DEV_KEYS))
    pins = tuple(Pin(**{k: p[k] for k in _PIN_KEYS})
                 for p in _tables(source, data, "pin", _PIN_KEYS, extra=extra_pin, required=False))
    sensitive = data.get("sensitive", [])
    if not isinstance(sensitive, list) or not all(
            isinstance(s, list) and len(s) == 2 and all(isinstance(n, str) for n in s) for s in sensitive):
        raise CaseError(f"{source}: sensitive must be a list of [net_a, net_b] pairs")
    problem = Problem(data["cell"], regions, devices, pins, tuple(tuple(s) for s in sensitive), rules)
    try:
        check_problem(problem)
    except ValueError as err:
        raise CaseError(f"{source}: {err}") from None
    return problem


def _tables(source, data, key, keys, optional=(), extra=(), required=True) -> list[dict]:
    """The [[key]] tables of a case, each checked."""
    items = data.get(key, [])
    if not isinstance(items, list) or (required and not items):
        raise CaseError(f"{source}: needs one or more [[{key}]] tables")
    for i, item in enumerate(items):
        check_table(source, item, keys, f"[[{key}]] {i + 1}", optional=optional, extra=extra)
    return items


def read_toml(path: str | Path) -> dict:
    """Parse a TOML file; a missing or garbled file raises CaseError naming it."""
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except OSError as err:
        raise CaseError(f"{path}: cannot read: {err.strerror}") from None
    except tomllib.TOMLDecodeError as err:
        raise CaseError(f"{path}: not valid TOML: {err}") from None


def read_problem(path: str | Path) -> Problem:
    return problem_from_toml(read_toml(path), str(path))
