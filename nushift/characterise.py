"""Characterisation of a cell on its extracted netlist, at every corner.

    python -m nushift.characterise CELL [-j JOBS]

reads build/extracted/CELL.spice (from `signoff extract`), build/lef/CELL.lef (area) and the
cell's intent (the supply IN swings to), and writes build/char/CELL.json, which
nushift.liberty turns into Liberty and Verilog.
"""

from __future__ import annotations

import argparse
import concurrent.futures
import hashlib
import json
import math
import os
import re
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from nushift import circuit
from nushift import kit as kitmod
from nushift import lef as lefmod
from nushift import spice
from nushift.spice import SpiceError

LIMITS = Path("signoff/nushift.limits.toml")
OUT_FOLDER = Path("build/char")
PORTS = ("IN", "OUT", "VDDH", "VDDL", "VSS")

# Table grid of an input on VDDL. Input slews are multiples of the corner's expected core edge
# (below), six a decade from 0.03 to 3. Delay is concave in input slew, and STA reads it
# linearly between grid points: with two slews a decade that reading fell 6.7 % under the
# simulated delay, with four 1.7 %, with six 0.9 % (study "Liberty slew axis"). Loads run from a
# short wire to five x1 inputs and a long wire.
SLEW_FACTORS = tuple(0.03 * 10 ** (k / 6) for k in range(13))
LOADS_F = (1e-15, 3e-15, 10e-15, 25e-15, 50e-15)

# Thresholds, in percent of each pin's own swing
DELAY_PCT = 50.0
SLEW_LOW_PCT = 10.0
SLEW_HIGH_PCT = 90.0

# The expected core edge is the time the weaker of 1 um NMOS and PMOS at |Vgs| = |Vds| = VDDL
# takes to deliver 2 fC, and at least 20 ns (benches/edges.sp uses the same rule). Every
# transient runs for its input ramp plus SETTLE_EDGES such edges, with a step of at most
# STEP_PER_EDGE of one; the tolerances let the truncation-error control resolve OUT's
# nanosecond edges inside that step.
EDGE_CHARGE_C = 2e-15
EDGE_MIN_S = 20e-9
SETTLE_EDGES = 12
STEP_PER_EDGE = 1 / 50

# An input on VDDH comes from the 1.2 V clock (the ring's clock edge is 50 to 150 ps), so the
# reference devices run at VDDH and the 20 ns floor of the VDDL core is dropped. 70 fC over the
# weaker device's current is 331 ps at tt, so the slews run from 10 ps to 1 ns there, four a
# decade, and the loads from a short wire to a 500 fF clock net. The runs settle for four edges,
# not twelve, which takes nu_clkbuf_x8's table runs at tt from 13 s to 8 s. Its OUT was within
# 0.01 % of the rail two and a half edges after the ramp there.
VDDH_EDGE_CHARGE_C = 70e-15
VDDH_SLEW_FACTORS = tuple(0.03 * 10 ** (k / 4) for k in range(9))
VDDH_LOADS_F = (5e-15, 20e-15, 50e-15, 100e-15, 200e-15, 500e-15)
VDDH_SETTLE_EDGES = 4
OPTIONS = ".option reltol=1e-4 trtol=1 chgtol=1e-18 abstol=1e-15 seed=1"

# Pulse-width search: halvings of the bracket, and OUT's settled level at the end of a run,
# in percent of VDDH from the rail it should be on.
PULSE_STEPS = 12
SETTLED_PCT = 2.0


class CharError(Exception):
    pass


@dataclass(frozen=True)
class Grid:
    """Time scale and table grid of an input that swings to one supply."""
    level: str                      # the corner's key for the supply's voltage
    charge_c: float
    floor_s: float
    slew_factors: tuple[float, ...]
    loads_f: tuple[float, ...]
    settle_edges: int


GRIDS = {"VDDL": Grid("vddl", EDGE_CHARGE_C, EDGE_MIN_S, SLEW_FACTORS, LOADS_F, SETTLE_EDGES),
         "VDDH": Grid("vdd", VDDH_EDGE_CHARGE_C, 0.0, VDDH_SLEW_FACTORS, VDDH_LOADS_F,
                      VDDH_SETTLE_EDGES)}


def grid_of(supply: str) -> Grid:
    if supply not in GRIDS:
        raise CharError(f"no time scale for an input on {supply}; inputs swing to "
                        f"{' or '.join(GRIDS)}")
    return GRIDS[supply]


@dataclass
class Job:
    """One ngspice run: a deck and the figures it must print."""
    folder: Path
    deck: str
    names: list[str]


def _run(job: Job, kit) -> tuple[dict[str, float], str]:
    log = spice.run(job.folder, job.deck, kit)
    return spice.figures(log, job.names), log


def _header(corner: dict, kit, netlist: Path, title: str) -> str:
    return spice.deck(f"{title}\n", corner, kit, [netlist.resolve()]).rstrip("\n")


def _dut(cell: str) -> list[str]:
    return [f"XDUT in out vddh vddl 0 {cell}",
            "VDDH vddh 0 {vdd}",
            "VDDL vddl 0 {vddl}"]


# expected edge

def reference_edge_s(corner: dict, kit, folder: Path, supply: str) -> float:
    """The grid's charge over the weaker reference device's current at the supply, at least the
    grid's floor."""
    level = grid_of(supply).level
    deck = spice.deck("nushift reference currents\n", corner, kit, []) + "\n".join([
        f"VREFN refn 0 {{{level}}}",
        "XREFN refn refn 0 0 sg13_lv_nmos w=1u l=0.13u",
        f"VREFP refp 0 {{-{level}}}",
        "XREFP refp refp 0 0 sg13_lv_pmos w=1u l=0.13u",
        ".control",
        "op",
        "let iref_n = abs(i(vrefn))",
        "let iref_p = abs(i(vrefp))",
        'echo "iref_n_a = $&iref_n"',
        'echo "iref_p_a = $&iref_p"',
        "quit",
        ".endc",
        ".end", ""])
    found, _ = _run(Job(folder, deck, ["iref_n_a", "iref_p_a"]), kit)
    return expected_edge_s(found["iref_n_a"], found["iref_p_a"], supply)


def expected_edge_s(iref_n: float, iref_p: float, supply: str) -> float:
    scale = grid_of(supply)
    iref = min(iref_n, iref_p)
    if not iref > 0:
        raise CharError(f"no current in a reference device, so no time scale (is {supply} 0?)")
    return max(scale.charge_c / iref, scale.floor_s)


def grid(edge_s: float, supply: str) -> list[float]:
    """Input slews (10-90 % of IN's swing) of the table, in seconds."""
    return [edge_s * f for f in grid_of(supply).slew_factors]


# delay, slew, energy and input charge over the table

def ramp_points(v0: float, v1: float, start_s: float, slew_s: float) -> list[float]:
    """A straight ramp from v0 to v1 whose 10-90 % time is slew_s."""
    full = slew_s * 100 / (SLEW_HIGH_PCT - SLEW_LOW_PCT)
    return [start_s, v0, start_s + full, v1]


def table_deck(cell: str, corner: dict, kit, netlist: Path, edge: str, edge_s: float,
               slews: list[float], loads: list[float], supply: str) -> Job:
    """One run for one OUT edge: a transient from the DC point at every grid point."""
    vdd, swing = corner["vdd"], corner[grid_of(supply).level]
    v0, v1 = (0.0, swing) if edge == "rise" else (swing, 0.0)
    sense = "RISE" if edge == "rise" else "FALL"
    lo, hi = vdd * SLEW_LOW_PCT / 100, vdd * SLEW_HIGH_PCT / 100
    first, last = (lo, hi) if edge == "rise" else (hi, lo)
    start = edge_s
    step = edge_s * STEP_PER_EDGE
    lines = [_header(corner, kit, netlist, f"nushift characterisation of {cell}, OUT {edge}")]
    lines += _dut(cell)
    lines += [f"VIN in 0 PWL(0 {v0:g} 1 {v0:g})", "CLOAD out 0 1f", OPTIONS, ".control"]
    names = []
    for i, slew in enumerate(slews):
        ramp = ramp_points(v0, v1, start, slew)
        stop = ramp[2] + grid_of(supply).settle_edges * edge_s
        for j, load in enumerate(loads):
            tag = f"{i}_{j}"
            lines += [f"alter @vin[pwl] = [ 0 {v0:g} {ramp[0]:.6g} {ramp[1]:g} "
                      f"{ramp[2]:.6g} {ramp[3]:g} {10 * stop:.6g} {v1:g} ]",
                      f"alter cload = {load:g}",
                      f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
                      f"meas tran d_{tag} TRIG v(in) VAL={swing * DELAY_PCT / 100:g} {sense}=1 "
                      f"TARG v(out) VAL={vdd * DELAY_PCT / 100:g} {sense}=1",
                      f"meas tran s_{tag} TRIG v(out) VAL={first:g} {sense}=1 "
                      f"TARG v(out) VAL={last:g} {sense}=1",
                      f"meas tran tin_{tag} WHEN v(in)={swing * DELAY_PCT / 100:g} {sense}=1",
                      f"meas tran qh_{tag} INTEG i(vddh) FROM=0 TO={stop:.6g}",
                      f"meas tran ql_{tag} INTEG i(vddl) FROM=0 TO={stop:.6g}",
                      f"meas tran qin_{tag} INTEG i(vin) FROM=0 TO={stop:.6g}",
                      f"let vend = v(out)[length(time) - 1]",
                      f'echo "vend_{tag} = $&vend"',
                      f'echo "stop_{tag} = {stop:.6g}"',
                      "destroy all"]
            names += [f"{k}_{tag}" for k in ("d", "s", "tin", "qh", "ql", "qin", "vend",
                                             "stop")]
    lines += ["quit", ".endc", ".end", ""]
    return Job(Path(), "\n".join(lines), names)


def leakage_deck(cell: str, corner: dict, kit, netlist: Path, supply: str) -> Job:
    """DC power from both supplies with IN held low and held high."""
    lines = [_header(corner, kit, netlist, f"nushift leakage of {cell}")]
    lines += _dut(cell)
    lines += ["VIN in 0 0", OPTIONS, ".control",
              "alter vin dc = 0", "op",
              "let p_low = -(v(vddh)*i(vddh) + v(vddl)*i(vddl))",
              'echo "p_low_w = $&p_low"',
              "let v_out_low = v(out)",
              'echo "v_out_low = $&v_out_low"',
              f"alter vin dc = {corner[grid_of(supply).level]:g}", "op",
              "let p_high = -(v(vddh)*i(vddh) + v(vddl)*i(vddl))",
              'echo "p_high_w = $&p_high"',
              "let v_out_high = v(out)",
              'echo "v_out_high = $&v_out_high"',
              "quit", ".endc", ".end", ""]
    return Job(Path(), "\n".join(lines), ["p_low_w", "p_high_w", "v_out_low", "v_out_high"])


def pulse_deck(cell: str, corner: dict, kit, netlist: Path, level: str, width_s: float,
               slew_s: float, edge_s: float, load_f: float, supply: str) -> Job:
    """One IN pulse of width_s between its 50 % points, high (from low) or low (from high);
    prints OUT's extreme during the run and its value at the end."""
    swing = corner[grid_of(supply).level]
    v0, v1 = (0.0, swing) if level == "high" else (swing, 0.0)
    full = slew_s * 100 / (SLEW_HIGH_PCT - SLEW_LOW_PCT)
    start = edge_s
    back = start + width_s
    stop = back + full + grid_of(supply).settle_edges * edge_s
    step = edge_s * STEP_PER_EDGE
    extreme = "MAX" if level == "high" else "MIN"
    lines = [_header(corner, kit, netlist, f"nushift pulse width of {cell}, {level} pulse")]
    lines += _dut(cell)
    lines += [f"VIN in 0 PWL(0 {v0:g} {start:.6g} {v0:g} {start + full:.6g} {v1:g} "
              f"{back:.6g} {v1:g} {back + full:.6g} {v0:g})",
              f"CLOAD out 0 {load_f:g}", OPTIONS, ".control",
              f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
              f"meas tran out_extreme {extreme} v(out) FROM=0 TO={stop:.6g}",
              "let out_end = v(out)[length(time) - 1]",
              'echo "out_end = $&out_end"',
              "quit", ".endc", ".end", ""]
    return Job(Path(), "\n".join(lines), ["out_extreme", "out_end"])


def full_swing(level: str, vdd: float, found: dict[str, float]) -> bool:
    """A high pulse must take OUT past 90 % of VDDH and back; a low pulse past 10 % and back.
    OUT not back at its rail at the end of the run is an error: the run was too short."""
    settled = vdd * SETTLED_PCT / 100
    back = found["out_end"] <= settled if level == "high" else found["out_end"] >= vdd - settled
    if not back:
        raise CharError(f"OUT ended at {found['out_end']:.4g} V after a {level} pulse: "
                        "the run ends before OUT settles")
    if level == "high":
        return found["out_extreme"] >= vdd * SLEW_HIGH_PCT / 100
    return found["out_extreme"] <= vdd * SLEW_LOW_PCT / 100


def bisect_width(passes, low_s: float, high_s: float, steps: int = PULSE_STEPS) -> float:
    """The shortest width that passes, to within (high - low) / 2**steps. low must fail and
    high must pass; either failing that is an error."""
    if passes(low_s):
        raise CharError(f"a pulse of {low_s:.4g} s already gives a full swing")
    if not passes(high_s):
        raise CharError(f"a pulse of {high_s:.4g} s gives no full swing")
    for _ in range(steps):
        middle = (low_s + high_s) / 2
        if passes(middle):
            high_s = middle
        else:
            low_s = middle
    return high_s


# one corner

def _energy(found: dict[str, float], tag: str, corner: dict, p_before: float,
            p_after: float) -> float:
    """Energy from both supplies over the run, less the static power of the state before
    and after IN's 50 % point."""
    drawn = -(corner["vdd"] * found[f"qh_{tag}"] + corner["vddl"] * found[f"ql_{tag}"])
    t_in = found[f"tin_{tag}"]
    return drawn - p_before * t_in - p_after * (found[f"stop_{tag}"] - t_in)


def characterise_corner(cell: str, name: str, corner: dict, kit, netlist: Path,
                        folder: Path, pool, supply: str) -> dict:
    """Every figure of one corner, for IN swinging to supply (VDDL or VDDH)."""
    scale = grid_of(supply)
    edge_s = pool.submit(reference_edge_s, corner, kit, folder / "reference", supply).result()
    slews = grid(edge_s, supply)
    loads = list(scale.loads_f)
    vdd, swing = corner["vdd"], corner[scale.level]

    jobs = {"leakage": leakage_deck(cell, corner, kit, netlist, supply)}
    for edge in ("rise", "fall"):
        jobs[edge] = table_deck(cell, corner, kit, netlist, edge, edge_s, slews, loads, supply)
    for key, job in jobs.items():
        job.folder = folder / key
    futures = {key: pool.submit(_run, job, kit) for key, job in jobs.items()}
    found = {key: f.result()[0] for key, f in futures.items()}

    leak = found["leakage"]
    if leak["v_out_low"] > vdd * SLEW_LOW_PCT / 100 or leak["v_out_high"] < vdd * SLEW_HIGH_PCT / 100:
        raise CharError(f"{name}: OUT at DC is {leak['v_out_low']:.3g} V with IN low and "
                        f"{leak['v_out_high']:.3g} V with IN high, not OUT = IN")
    p_low, p_high = leak["p_low_w"], leak["p_high_w"]

    out = {"edge_s": edge_s, "slews_s": slews, "loads_f": loads,
           "leakage_low_w": p_low, "leakage_high_w": p_high}
    for edge in ("rise", "fall"):
        figs = found[edge]
        before, after = (p_low, p_high) if edge == "rise" else (p_high, p_low)
        delay, slew, energy = [], [], []
        for i in range(len(slews)):
            delay.append([]), slew.append([]), energy.append([])
            for j, load in enumerate(loads):
                tag = f"{i}_{j}"
                end = figs[f"vend_{tag}"]
                if abs(end - (vdd if edge == "rise" else 0.0)) > vdd * SETTLED_PCT / 100:
                    raise CharError(f"{name} {edge} {tag}: OUT ends at {end:.4g} V, not settled")
                delay[i].append(figs[f"d_{tag}"])
                slew[i].append(figs[f"s_{tag}"])
                e = _energy(figs, tag, corner, before, after)
                if edge == "rise":
                    e -= load * vdd ** 2
                energy[i].append(e)
        out[f"delay_{edge}_s"] = delay
        out[f"slew_{edge}_s"] = slew
        out[f"energy_{edge}_j"] = energy
        # input charge at the lightest load and the fastest ramp, over IN's swing
        out[f"input_cap_{edge}_f"] = abs(figs["qin_0_0"]) / swing

    # shortest pulses, at the fastest ramp and the middle load
    def search(level: str) -> float:
        runs = iter(range(10 ** 6))

        def passes(width: float) -> bool:
            job = pulse_deck(cell, corner, kit, netlist, level, width, slews[0], edge_s,
                             loads[len(loads) // 2], supply)
            job.folder = folder / f"pulse_{level}_{next(runs):02d}"
            return full_swing(level, vdd, _run(job, kit)[0])

        edge_delay = max(max(row) for row in out["delay_rise_s" if level == "high"
                                                   else "delay_fall_s"])
        return bisect_width(passes, 0.0, 4 * edge_delay + 4 * slews[0])

    pulses = {level: pool.submit(search, level) for level in ("high", "low")}
    out["min_pulse_high_s"] = pulses["high"].result()
    out["min_pulse_low_s"] = pulses["low"].result()
    out["pulse_slew_s"] = slews[0]
    out["pulse_load_f"] = loads[len(loads) // 2]
    return out


def lef_area_um2(path: Path, cell: str) -> float:
    try:
        abstract = lefmod.read_abstract(path, cell)
    except lefmod.LefError as err:
        raise CharError(str(err)) from None
    return abstract.width_nm * abstract.height_nm / 1e6


def check_netlist(path: Path, cell: str) -> str:
    try:
        text = path.read_text()
    except OSError as err:
        raise CharError(f"{path}: {err.strerror}") from None
    m = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", text)
    if not m or tuple(m.group(1).split()) != PORTS:
        raise CharError(f"{path}: no '.subckt {cell} {' '.join(PORTS)}'")
    return hashlib.sha256(text.encode()).hexdigest()


def input_supply(cell: circuit.Cell) -> str:
    """The supply IN swings to, one that has a grid."""
    supply = cell.pin("IN").supply
    grid_of(supply)
    return supply


def uses_vddl(cell: circuit.Cell) -> bool:
    """Whether any device or pin of the schematic is on VDDL."""
    return (any("VDDL" in (d.d, d.g, d.s, d.b) for d in cell.devices)
            or any(p.supply == "VDDL" for p in cell.pins))


def simulated_corners(corners: dict[str, dict], vddl_matters: bool) -> dict[str, str]:
    """Corner -> the corner whose simulation serves it. A cell with no device or pin on VDDL
    gives the same figures at every VDDL, so the first corner of each (process, VDDH,
    temperature) is simulated and the others repeat it."""
    first: dict[tuple, str] = {}
    served = {}
    for name, corner in corners.items():
        key = (corner["process"], corner["vdd"], corner["temp"]) if not vddl_matters else name
        served[name] = first.setdefault(key, name)
    return served


def characterise(cell: str, root: Path, jobs: int) -> dict:
    netlist = root / "build" / "extracted" / f"{cell}.spice"
    digest = check_netlist(netlist, cell)
    area = lef_area_um2(root / "build" / "lef" / f"{cell}.lef", cell)
    try:
        intent = circuit.load(cell, root)
    except circuit.CircuitError as err:
        raise CharError(str(err)) from None
    supply = input_supply(intent)
    corners = spice.corners(root / LIMITS)
    served = simulated_corners(corners, uses_vddl(intent))
    simulated = [name for name in corners if served[name] == name]
    kit = kitmod.load()
    folder = root / OUT_FOLDER / cell
    if folder.exists():
        shutil.rmtree(folder)
    # corners run one after another; a corner's runs share the pool, and the pulse searches
    # (one serial chain each) run beside the next corner's tables
    result = {"cell": cell, "netlist": str(netlist.relative_to(root)), "netlist_sha256": digest,
              "area_um2": area, "delay_pct": DELAY_PCT, "slew_low_pct": SLEW_LOW_PCT,
              "slew_high_pct": SLEW_HIGH_PCT, "max_load_f": grid_of(supply).loads_f[-1],
              "corners": {}}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool, \
            concurrent.futures.ThreadPoolExecutor(max_workers=len(simulated)) as outer:
        futures = {name: outer.submit(characterise_corner, cell, name, corners[name], kit,
                                      netlist, folder / name, pool, supply)
                   for name in simulated}
        for name in corners:
            result["corners"][name] = dict(corners[name], **futures[served[name]].result())
            if served[name] != name:
                result["corners"][name]["repeat_of"] = served[name]
    return result


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(description="characterise a cell at every corner")
    parser.add_argument("cell")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    root = Path(".")
    started = time.monotonic()
    try:
        result = characterise(args.cell, root, args.jobs)
    except (CharError, SpiceError, kitmod.KitError, circuit.CircuitError) as err:
        print(f"characterise: {err}", file=sys.stderr)
        return 1
    out = root / OUT_FOLDER / f"{args.cell}.json"
    out.write_text(json.dumps(result, indent=1, sort_keys=True) + "\n")
    repeated = sum("repeat_of" in corner for corner in result["corners"].values())
    print(f"wrote {out}: {len(result['corners'])} corners ({repeated} repeated) in "
          f"{time.monotonic() - started:.1f} s wall, {args.jobs} ngspice runs at once")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
