"""Second simulations of Liberty figures on the extracted cell, and the Liberty's slew axis."""

from __future__ import annotations

import argparse
import json
import math
import re
import shutil
import sys
from bisect import bisect_right
from dataclasses import dataclass
from pathlib import Path

from nushift import characterise
from nushift import circuit
from nushift import kit as kitmod
from nushift import spice
from nushift.spice import SpiceError

BENCH = Path("benches/min_pulse.sp")
LIMITS = Path("signoff/nushift.limits.toml")
FACTORS = (1.1, 0.9)
# full swing: past these shares of VDDH
SWING_HIGH = 0.9
SWING_LOW = 0.1
# OUT must be back within this share of VDDH of its rail when the run ends
SETTLED = 0.02
PARAM_LINE = re.compile(r"(?m)^\.param width=.*$")
# the benches name one converter on their XDUT line; every run puts the checked cell there
DUT_LINE = re.compile(r"(?m)^XDUT in out vddh vddl 0 \w+$")
# run length and step after the pulse, in multiples of the longest pulse tried
STOP_PULSES = 8
# Steps a pulse, by IN's supply. The buffer on VDDH takes 100, because in runs of this bench at
# tt a quarter of the converters' 400 moved OUT's extremes by under 0.1 mV, against margins of
# 71 mV and more to its thresholds, and cut its four runs from 4.5 s to 1.9 s.
STEPS_PER_PULSE = {"VDDL": 400, "VDDH": 100}
# the characterisation's pulse slew against the Liberty's fastest slew, written to six digits
PULSE_SLEW_TOLERANCE = 1e-5

POINT_BENCH = Path("benches/table_point.sp")
POINT_LINE = re.compile(r"(?m)^\.param tr=.*$")
POINT_FIGURES = {"cell_rise": "delay_rise_s", "cell_fall": "delay_fall_s",
                 "rise_transition": "slew_rise_s", "fall_transition": "slew_fall_s"}
# Liberty against the bench, as a share of the simulated value
POINT_TOLERANCE = 0.02
# Each half period of the table-point bench is its input edge plus this many delays of the
# slower edge, and the step is at most this share of the shorter of the edge and the delay.
SETTLE_DELAYS = 20
STEP_PER_EDGE = 1 / 100
# the bench's measured input slew against the one asked for
SLEW_IN_TOLERANCE = 1e-3

# The second cycle must start from the state the characteriser starts from, the DC point. A
# cell's inner nodes can settle far slower than OUT (the PCCM4's x recovers over tens of
# microseconds after IN falls), so the half period is doubled until the second cycle's delays
# agree with the first's.
SETTLE_DOUBLINGS = 5
HISTORY_TOLERANCE = 0.005
FIRST_CYCLE_LINES = (
    ".meas tran first_delay_rise_s TRIG v(in) VAL={vin/2} RISE=1 TARG v(out) VAL={vdd/2} RISE=1",
    ".meas tran first_delay_fall_s TRIG v(in) VAL={vin/2} FALL=1 TARG v(out) VAL={vdd/2} FALL=1")
CONTROL_LINE = re.compile(r"(?m)^\.control$")

# IN's charge is taken on the bench's first cycle, from the DC point, over the characteriser's
# own window: the input ramp and the settling edges of its grid (twelve expected edges for an
# input on VDDL, four on VDDH). The PCCM4's x keeps drawing charge through IN long after OUT
# has settled, so a longer window or a second cycle reads a different figure by up to 2 %. The
# step is a tenth of the characteriser's, since no delay is read from this run.
CAP_ATTRIBUTES = {"rise": "rise_capacitance", "fall": "fall_capacitance"}
CAP_STEP_PER_EDGE = characterise.STEP_PER_EDGE / 10

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
# neighbouring input slews of a table, at most this factor apart
SLEW_RATIO = 2.0


class ConfirmError(Exception):
    pass


# reading Liberty

def cell_text(lib_text: str, cell: str) -> str:
    """The body of one cell group."""
    m = re.search(rf"\bcell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*{{", lib_text)
    if not m:
        raise ConfirmError(f"no cell {cell} in the Liberty")
    depth, i = 1, m.end()
    while depth and i < len(lib_text):
        depth += {"{": 1, "}": -1}.get(lib_text[i], 0)
        i += 1
    if depth:
        raise ConfirmError(f"cell {cell}: unbalanced braces")
    return lib_text[m.end():i - 1]


def attribute(text: str, name: str) -> float:
    found = re.findall(rf"(?m)^\s*{name}\s*:\s*([^;]+);", text)
    if len(found) != 1:
        raise ConfirmError(f"{len(found)} values of {name}, expected 1")
    try:
        return float(found[0])
    except ValueError:
        raise ConfirmError(f"{name} is not a number: {found[0]!r}") from None


def _numbers(text: str) -> list[float]:
    try:
        return [float(v) for v in text.replace("\\", " ").replace('"', " ").replace(",", " ").split()]
    except ValueError:
        raise ConfirmError(f"not a list of numbers: {text.strip()[:60]!r}") from None


@dataclass
class Table:
    slews: list[float]
    loads: list[float]
    values: list[list[float]]

    def at(self, slew: float, load: float) -> float:
        """Bilinear interpolation inside the table; outside it is an error."""
        for value, index, what in ((slew, self.slews, "slew"), (load, self.loads, "load")):
            if not index[0] <= value <= index[-1]:
                raise ConfirmError(f"{what} {value:g} lies outside the table "
                                   f"({index[0]:g} to {index[-1]:g})")
        i = min(bisect_right(self.slews, slew) - 1, len(self.slews) - 2)
        j = min(bisect_right(self.loads, load) - 1, len(self.loads) - 2)
        u = (slew - self.slews[i]) / (self.slews[i + 1] - self.slews[i])
        v = (load - self.loads[j]) / (self.loads[j + 1] - self.loads[j])
        row0 = self.values[i][j] * (1 - v) + self.values[i][j + 1] * v
        row1 = self.values[i + 1][j] * (1 - v) + self.values[i + 1][j + 1] * v
        return row0 * (1 - u) + row1 * u


def table(text: str, kind: str) -> Table:
    """The one table named kind (cell_rise, fall_transition, ...) in a cell's text."""
    found = re.findall(rf"\b{kind}\s*\([^)]*\)\s*{{(.*?)}}", text, re.S)
    if len(found) != 1:
        raise ConfirmError(f"{len(found)} tables {kind}, expected 1")
    body = found[0]
    parts = {}
    for key in ("index_1", "index_2", "values"):
        m = re.search(rf"\b{key}\s*\((.*?)\)\s*;", body, re.S)
        if not m:
            raise ConfirmError(f"table {kind} has no {key}")
        parts[key] = m.group(1)
    slews, loads = _numbers(parts["index_1"]), _numbers(parts["index_2"])
    flat = _numbers(parts["values"])
    if len(flat) != len(slews) * len(loads):
        raise ConfirmError(f"table {kind}: {len(flat)} values for {len(slews)} by {len(loads)}")
    values = [flat[k * len(loads):(k + 1) * len(loads)] for k in range(len(slews))]
    return Table(slews, loads, values)


def input_supply(cell: str, root: Path) -> str:
    """The supply IN swings to, from the cell's intent."""
    try:
        return characterise.input_supply(circuit.load(cell, root))
    except (circuit.CircuitError, characterise.CharError) as err:
        raise ConfirmError(str(err)) from None


def corner_of(root: Path, name: str) -> dict:
    corners = spice.corners(root / LIMITS)
    if name not in corners:
        raise ConfirmError(f"{root / LIMITS}: no corner {name}")
    return corners[name]


# the benches' device under test

def with_cell(bench_text: str, cell: str) -> str:
    """The bench with cell on its one XDUT line."""
    if not re.fullmatch(r"\w+", cell):
        raise ConfirmError(f"not a cell name: {cell!r}")
    text, n = DUT_LINE.subn(f"XDUT in out vddh vddl 0 {cell}", bench_text)
    if n != 1:
        raise ConfirmError(f"the bench holds {n} 'XDUT in out vddh vddl 0 CELL' lines, "
                           "expected 1")
    return text


# the pulse bench

def pulse_bench(bench_text: str, level: str, width_s: float, edge_s: float, stop_s: float,
                step_s: float, swing: str, load_f: float) -> str:
    """The bench with one pulse, high (from 0 to IN's high level and back) or low (from there to
    0), into load_f. swing is the corner's parameter for IN's supply (vddl or vdd)."""
    if level not in ("high", "low"):
        raise ConfirmError(f"no pulse level {level!r}")
    levels = sorted(grid.level for grid in characterise.GRIDS.values())
    if swing not in levels:
        raise ConfirmError(f"no supply level {swing!r}; IN swings to {' or '.join(levels)}")
    if not load_f > 0:
        raise ConfirmError(f"a load of {load_f:g} F is not positive")
    if width_s <= edge_s:
        raise ConfirmError(f"a pulse of {width_s:g} s is no longer than its edge {edge_s:g} s")
    v0, v1 = ("0", "{vin}") if level == "high" else ("{vin}", "0")
    line = (f".param width={width_s:.6g} vin={{{swing}}} cl={load_f:.6g} v0={v0} v1={v1} "
            f"tr={edge_s:.6g} td={edge_s:.6g} tstop={stop_s:.6g} tmax={step_s:.6g}")
    text, n = PARAM_LINE.subn(line, bench_text)
    if n != 1:
        raise ConfirmError(f"the bench holds {n} '.param width=' lines, expected 1")
    return text


def pulse_point(cell: str, corner_name: str, root: Path) -> tuple[float, float]:
    """The input slew and the load of the characteriser's pulse search at one corner, s and F,
    from build/char/CELL.json."""
    path = root / characterise.OUT_FOLDER / f"{cell}.json"
    try:
        data = json.loads(path.read_text())
    except OSError as err:
        raise ConfirmError(f"{path}: {err.strerror}") from None
    except json.JSONDecodeError as err:
        raise ConfirmError(f"{path}: not JSON ({err})") from None
    if not isinstance(data, dict) or data.get("cell") != cell:
        raise ConfirmError(f"{path}: not the characterisation of {cell}")
    corners = data.get("corners")
    if not isinstance(corners, dict) or not isinstance(corners.get(corner_name), dict):
        raise ConfirmError(f"{path}: no corner {corner_name}")
    values = []
    for key in ("pulse_slew_s", "pulse_load_f"):
        if key not in corners[corner_name]:
            raise ConfirmError(f"{path}: corner {corner_name} has no {key}")
        value = corners[corner_name][key]
        if (isinstance(value, bool) or not isinstance(value, (int, float))
                or not math.isfinite(value) or value <= 0):
            raise ConfirmError(f"{path}: {key} of {corner_name} is {value!r}, not a positive "
                               "number")
        values.append(float(value))
    return values[0], values[1]


def pulse_edge(cell_body: str, slew_s: float, corner_name: str) -> float:
    """The input edge (0 to 100 %) of the Liberty's fastest slew, which the characteriser's
    pulses have. slew_s, the characterisation's pulse slew, must be that slew, or the Liberty
    and the characterisation are out of step."""
    fastest = table(cell_body, "cell_rise").slews[0] * 1e-9
    if abs(slew_s / fastest - 1) > PULSE_SLEW_TOLERANCE:
        raise ConfirmError(f"the characterisation's pulse slew at {corner_name} is "
                           f"{slew_s:.6g} s, not the Liberty's fastest slew {fastest:.6g} s")
    return fastest * 100 / 80


def swung(level: str, vdd: float, found: dict[str, float]) -> bool:
    """Whether OUT made a full swing and came back; not back at its rail is an error."""
    rail = 0.0 if level == "high" else vdd
    if abs(found["out_end"] - rail) > SETTLED * vdd:
        raise ConfirmError(f"OUT ends at {found['out_end']:.4g} V after a {level} pulse, "
                           "not back at its rail: the run is too short")
    if level == "high":
        return found["out_max"] >= SWING_HIGH * vdd
    return found["out_min"] <= SWING_LOW * vdd


def confirm_min_pulse(lib_path: Path, cell: str, corner_name: str, netlist: Path,
                      folder: Path, root: Path = Path(".")) -> list[str]:
    """Runs the four pulses; returns one line per pulse that does not do what the Liberty's
    value says (an empty list is a pass)."""
    try:
        lib_text = Path(lib_path).read_text()
        bench_text = with_cell((root / BENCH).read_text(), cell)
    except OSError as err:
        raise ConfirmError(f"{err.filename}: {err.strerror}") from None
    supply = input_supply(cell, root)
    swing = characterise.grid_of(supply).level
    if supply not in STEPS_PER_PULSE:
        raise ConfirmError(f"no pulse bench step for an input on {supply}")
    slew, load = pulse_point(cell, corner_name, root)
    body = cell_text(lib_text, cell)
    widths = {"high": attribute(body, "min_pulse_width_high") * 1e-9,
              "low": attribute(body, "min_pulse_width_low") * 1e-9}
    edge = pulse_edge(body, slew, corner_name)
    corner = corner_of(root, corner_name)
    kit = kitmod.load()
    longest = max(FACTORS) * max(widths.values())
    stop, step = STOP_PULSES * longest, longest / STEPS_PER_PULSE[supply]
    if folder.exists():
        shutil.rmtree(folder)
    misses = []
    for level, width in widths.items():
        for factor in FACTORS:
            text = pulse_bench(bench_text, level, factor * width, edge, stop, step, swing,
                               load)
            deck = spice.deck(text, corner, kit, [Path(netlist).resolve()])
            log = spice.run(folder / f"{level}_{factor:g}", deck, kit)
            found = spice.figures(log, ["out_max", "out_min", "out_end"])
            full = swung(level, corner["vdd"], found)
            if full != (factor > 1):
                misses.append(f"{level} pulse of {factor:g} x {width * 1e9:.4g} ns: OUT "
                              f"{'made' if full else 'did not make'} a full swing "
                              f"(max {found['out_max']:.3g} V, min {found['out_min']:.3g} V)")
    return misses


# the slew axis

def cell_names(lib_text: str) -> list[str]:
    names = re.findall(r"\bcell\s*\(\s*\"?(\w+)\"?\s*\)\s*{", lib_text)
    if not names:
        raise ConfirmError("no cell in the Liberty")
    return names


def slew_axis_misses(lib_text: str) -> list[str]:
    """One line for each pair of neighbouring input slews more than SLEW_RATIO apart, in any
    timing or power table of any cell. A table that is missing or does not read is an error."""
    misses = []
    for cell in cell_names(lib_text):
        body = cell_text(lib_text, cell)
        for kind in TIMING_TABLES + POWER_TABLES:
            slews = table(body, kind).slews
            if len(slews) < 2 or any(not 0 < a < b for a, b in zip(slews, slews[1:])):
                raise ConfirmError(f"{cell} {kind}: the slew index {slews} is not two or more "
                                   "positive, increasing values")
            for a, b in zip(slews, slews[1:]):
                if b > SLEW_RATIO * a:
                    misses.append(f"{cell} {kind}: input slews {a:g} and {b:g} ns are "
                                  f"{b / a:.4g} apart")
    return misses


# a table point off the grid

def point_bench(bench_text: str, slew_s: float, load_f: float, half_s: float,
                step_s: float, level: str) -> str:
    """The bench with its input edge set for a 10-90 % slew of slew_s, its load, and IN's high
    level, the corner parameter of IN's supply (vddl or vdd)."""
    edge = slew_s * 100 / 80
    if half_s <= edge:
        raise ConfirmError(f"a half period of {half_s:g} s is no longer than the edge {edge:g} s")
    line = (f".param tr={edge:.6g} cl={load_f:.6g} half={half_s:.6g} tmax={step_s:.6g} "
            f"vin={{{level}}}")
    text, n = POINT_LINE.subn(line, bench_text)
    if n != 1:
        raise ConfirmError(f"the bench holds {n} '.param tr=' lines, expected 1")
    return text


def with_lines(bench_text: str, lines: tuple[str, ...]) -> str:
    """The bench with more .meas lines, placed before its one .control line."""
    text, n = CONTROL_LINE.subn("\n".join(lines + (".control",)), bench_text)
    if n != 1:
        raise ConfirmError(f"the bench holds {n} '.control' lines, expected 1")
    return text


def charge_lines(half_s: float, window_s: float) -> tuple[str, ...]:
    """IN's charge over window_s from the first rise of IN (one half period in) and from the
    first fall (two half periods in)."""
    if window_s > half_s:
        raise ConfirmError(f"a charge window of {window_s:g} s is longer than the half period "
                           f"{half_s:g} s")
    return tuple(f".meas tran q_in_{edge}_c INTEG i(vin) FROM={start:.6g} TO={start + window_s:.6g}"
                 for edge, start in (("rise", half_s), ("fall", 2 * half_s)))


def run_point(cell: str, corner_name: str, netlist: Path, folder: Path, slew_ns: float,
              load_pf: float, half_s: float, step_s: float, lines: tuple[str, ...],
              names: list[str], root: Path = Path(".")) -> dict[str, float]:
    """benches/table_point.sp at one input slew and load and a given half period, with more
    .meas lines; its own figures and names, as ngspice prints them."""
    try:
        bench_text = with_lines(with_cell((root / POINT_BENCH).read_text(), cell), lines)
    except OSError as err:
        raise ConfirmError(f"{err.filename}: {err.strerror}") from None
    slew_s = slew_ns * 1e-9
    corner = corner_of(root, corner_name)
    level = characterise.grid_of(input_supply(cell, root)).level
    kit = kitmod.load()
    text = point_bench(bench_text, slew_s, load_pf * 1e-12, half_s, step_s, level)
    deck = spice.deck(text, corner, kit, [Path(netlist).resolve()])
    log = spice.run(folder, deck, kit)
    found = spice.figures(log, list(POINT_FIGURES.values())
                          + ["slew_in_s", "out_before_rise", "out_before_fall", "out_end"]
                          + names)

    check_settled(found, corner["vdd"])
    if abs(found["slew_in_s"] / slew_s - 1) > SLEW_IN_TOLERANCE:
        raise ConfirmError(f"the bench's input slew is {found['slew_in_s']:.4g} s, not "
                           f"{slew_s:.4g} s")
    return dict(found, vin=corner[level])


def _check_positive(**values: float) -> None:
    if not all(value > 0 for value in values.values()):
        raise ConfirmError(", ".join(f"{name} {value:g}" for name, value in values.items())
                           + " must all be positive")


def history(found: dict[str, float]) -> float:
    """The larger share by which a second-cycle delay differs from the first cycle's."""
    return max(abs(found[f"delay_{edge}_s"] / found[f"first_delay_{edge}_s"] - 1)
               for edge in ("rise", "fall"))


def simulate_point(cell: str, corner_name: str, netlist: Path, folder: Path, slew_ns: float,
                   load_pf: float, delay_ns: float, root: Path = Path("."),
                   report=None) -> dict[str, float]:
    """Each timing table's figure at one input slew and load, ns. delay_ns, a delay of the
    slower edge, sets the run's step and its first half period. report(delays, history), if
    given, is called after each run."""
    _check_positive(slew_ns=slew_ns, load_pf=load_pf, delay_ns=delay_ns)
    edge = slew_ns * 1e-9 * 100 / 80
    delay_s = delay_ns * 1e-9
    step = min(edge, delay_s) * STEP_PER_EDGE
    if folder.exists():
        shutil.rmtree(folder)
    delays = SETTLE_DELAYS
    for _ in range(SETTLE_DOUBLINGS + 1):
        found = run_point(cell, corner_name, netlist, folder / f"half_{delays}_delays", slew_ns,
                          load_pf, edge + delays * delay_s, step, FIRST_CYCLE_LINES,
                          ["first_delay_rise_s", "first_delay_fall_s"], root)
        if report:
            report(delays, history(found))
        if history(found) <= HISTORY_TOLERANCE:
            return {kind: found[name] * 1e9 for kind, name in POINT_FIGURES.items()}
        delays *= 2
    raise ConfirmError(f"with a half period of {delays // 2} delays the second cycle's delays "
                       f"still differ from the first's by {100 * history(found):.2f} %, more "
                       f"than {100 * HISTORY_TOLERANCE:g} %")


def simulate_input_cap(cell: str, corner_name: str, netlist: Path, folder: Path,
                       slew_ns: float, load_pf: float, edge_ns: float,
                       root: Path = Path(".")) -> dict[str, float]:
    """IN's charge over each edge over IN's swing, pF, by edge of OUT (rise, fall). edge_ns is
    the corner's expected edge; the window, and the half period, is the input ramp and the
    settling edges of the characteriser's grid for IN's supply."""
    _check_positive(slew_ns=slew_ns, load_pf=load_pf, edge_ns=edge_ns)
    edge = slew_ns * 1e-9 * 100 / 80
    settle = characterise.grid_of(input_supply(cell, root)).settle_edges
    window = edge + settle * edge_ns * 1e-9
    if folder.exists():
        shutil.rmtree(folder)
    found = run_point(cell, corner_name, netlist, folder, slew_ns, load_pf, window,
                      edge_ns * 1e-9 * CAP_STEP_PER_EDGE, charge_lines(window, window),
                      ["q_in_rise_c", "q_in_fall_c"], root)
    return {edge: abs(found[f"q_in_{edge}_c"]) / found["vin"] * 1e12
            for edge in CAP_ATTRIBUTES}


def check_settled(found: dict[str, float], vdd: float) -> None:
    """OUT must be at its rail before each measured edge and at the end of the run."""
    for name, rail in (("out_before_rise", 0.0), ("out_before_fall", vdd), ("out_end", 0.0)):
        if abs(found[name] - rail) > SETTLED * vdd:
            raise ConfirmError(f"OUT is {found[name]:.4g} V at {name}, not at its rail: the "
                               "half period is too short")


def slower_delay_ns(cell_body: str, slew_ns: float, load_pf: float) -> float:
    return max(table(cell_body, kind).at(slew_ns, load_pf) for kind in ("cell_rise", "cell_fall"))


def point_errors(cell_body: str, simulated: dict[str, float], slew_ns: float,
                 load_pf: float) -> dict[str, tuple[float, float, float]]:
    """kind -> (Liberty interpolated, simulated, error in percent of the simulation)."""
    out = {}
    for kind in POINT_FIGURES:
        if kind not in simulated:
            raise ConfirmError(f"no simulated figure for {kind}")
        value = table(cell_body, kind).at(slew_ns, load_pf)
        out[kind] = (value, simulated[kind], 100 * (value / simulated[kind] - 1))
    return out


def confirm_point(cell: str, cell_body: str, corner_name: str, netlist: Path, folder: Path,
                  slew_ns: float, load_pf: float, root: Path = Path("."),
                  report=None) -> dict[str, tuple[float, float, float]]:
    """The timing tables against benches/table_point.sp at one input slew and load."""
    simulated = simulate_point(cell, corner_name, netlist, folder, slew_ns, load_pf,
                               slower_delay_ns(cell_body, slew_ns, load_pf), root, report)
    return point_errors(cell_body, simulated, slew_ns, load_pf)


def point_misses(errors: dict[str, tuple[float, float, float]],
                 tolerance: float = POINT_TOLERANCE, unit: str = "ns") -> list[str]:
    return [f"{kind}: Liberty {lib:.4g} {unit}, simulation {sim:.4g} {unit} ({pct:+.2f} %)"
            for kind, (lib, sim, pct) in errors.items() if abs(pct) > 100 * tolerance]


# input capacitance

def input_cap_errors(cell_body: str,
                     simulated: dict[str, float]) -> dict[str, tuple[float, float, float]]:
    """IN's rise_capacitance, fall_capacitance and capacitance, the larger of the two, against
    the simulated charges: attribute -> (Liberty, simulated, error in percent), pF."""
    pin = pin_text(cell_body, "IN")
    out = {}
    for edge, name in CAP_ATTRIBUTES.items():
        if edge not in simulated:
            raise ConfirmError(f"no simulated input capacitance for the {edge}")
        out[name] = (attribute(pin, name), simulated[edge])
    out["capacitance"] = (attribute(pin, "capacitance"), max(simulated[e] for e in CAP_ATTRIBUTES))
    return {name: (lib, sim, 100 * (lib / sim - 1)) for name, (lib, sim) in out.items()}


def expected_edge_ns(cell_body: str, supply: str) -> float:
    """The corner's expected edge, from the tables' fastest input slew."""
    return table(cell_body, "cell_rise").slews[0] / characterise.grid_of(supply).slew_factors[0]


def confirm_input_cap(cell: str, cell_body: str, corner_name: str, netlist: Path, folder: Path,
                      root: Path = Path(".")) -> dict[str, tuple[float, float, float]]:
    """IN's capacitance against the table-point bench at the point the characteriser measures
    it: the fastest input slew and the lightest load of the tables."""
    delays = table(cell_body, "cell_rise")
    slew_ns, load_pf = delays.slews[0], delays.loads[0]
    simulated = simulate_input_cap(cell, corner_name, netlist, folder, slew_ns, load_pf,
                                   expected_edge_ns(cell_body, input_supply(cell, root)), root)
    return input_cap_errors(cell_body, simulated)


def pin_text(cell_body: str, pin: str) -> str:
    """The body of one pin group of a cell, up to its first nested group."""
    m = re.search(rf"\bpin\s*\(\s*\"?{re.escape(pin)}\"?\s*\)\s*{{([^{{}}]*)", cell_body)
    if not m:
        raise ConfirmError(f"no pin {pin}")
    return m.group(1)


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(
        description="second simulations of a cell's Liberty at one corner: min_pulse_width, "
                    "or with --point, the timing tables at one input slew and load, or with "
                    "--input-cap, IN's capacitance")
    parser.add_argument("cell")
    parser.add_argument("corner")
    check = parser.add_mutually_exclusive_group()
    check.add_argument("--point", nargs=2, type=float, metavar=("SLEW_NS", "LOAD_FF"))
    check.add_argument("--input-cap", action="store_true",
                       help="IN's capacitance at the tables' fastest slew and lightest load")
    args = parser.parse_args(argv)
    cell, corner = args.cell, args.corner
    lib = Path(f"build/lib/nushift_{corner}.lib")
    netlist = Path(f"build/extracted/{cell}.spice")
    try:
        if args.point:
            slew_ns, load_pf = args.point[0], args.point[1] / 1000
            body = cell_text(lib.read_text(), cell)
            errors = confirm_point(cell, body, corner, netlist,
                                   Path(f"build/confirm/{cell}/{corner}/point"), slew_ns, load_pf,
                                   report=lambda delays, share: print(
                                       f"half period of {delays} delays: the second cycle is "
                                       f"{100 * share:.2f} % from the first"))
            for kind, (value, sim, pct) in errors.items():
                print(f"{kind}: Liberty {value:.5g} ns, simulation {sim:.5g} ns, {pct:+.2f} %")
            misses = point_misses(errors)
            what = f"the timing tables at {slew_ns:g} ns and {args.point[1]:g} fF"
            limit = f"within {100 * POINT_TOLERANCE:g} %"
        elif args.input_cap:
            body = cell_text(lib.read_text(), cell)
            errors = confirm_input_cap(cell, body, corner, netlist,
                                       Path(f"build/confirm/{cell}/{corner}/input_cap"))
            for name, (value, sim, pct) in errors.items():
                print(f"{name}: Liberty {value * 1e3:.5g} fF, simulation {sim * 1e3:.5g} fF, "
                      f"{pct:+.2f} %")
            misses = point_misses(errors, unit="pF")
            what = "IN's capacitance"
            limit = f"within {100 * POINT_TOLERANCE:g} %"
        else:
            # a folder of its own, because each check clears its folder before it runs
            misses = confirm_min_pulse(lib, cell, corner, netlist,
                                       Path(f"build/confirm/{cell}/{corner}/min_pulse"))
            what = "min_pulse_width"
            limit = f"at {' and '.join(f'{f:g}' for f in FACTORS)} times each value"
    except OSError as err:
        print(f"confirm: {err.filename}: {err.strerror}", file=sys.stderr)
        return 1
    except (ConfirmError, SpiceError, kitmod.KitError) as err:
        print(f"confirm: {err}", file=sys.stderr)
        return 1
    for line in misses:
        print(f"miss: {line}")
    print(f"{cell} {corner}: {what} {'fails' if misses else 'holds'} {limit}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
