"""Schematic sizing sweep of nu_lc_ptsm beside the committed nu_lc_tcm and nu_lc_pccm4."""
from __future__ import annotations

import argparse
import functools
import itertools
import math
import sys
import tomllib
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))
sys.path.insert(0, str(REPO / "benches"))

import sizing as sweep  # noqa: E402
from nushift import kit as kitmod  # noqa: E402
from nushift import spice  # noqa: E402
from nushift.kit import KitError  # noqa: E402
from nushift.spice import SpiceError  # noqa: E402
from sizing import SF_NAME, SizingError, added, number  # noqa: E402

CELL = "nu_lc_ptsm"
TCM = "nu_lc_tcm"
PCCM4 = "nu_lc_pccm4"
DUTS = {"tcm": TCM, "pccm4": PCCM4, "ptsm": CELL}
REFERENCES = [REPO / "cells" / cell / f"{cell}.spice" for cell in (TCM, PCCM4)]
SCHEMATIC = REPO / "cells" / CELL / f"{CELL}.spice"
INTENT = REPO / "cells" / CELL / f"{CELL}.toml"
TOP = REPO / "build" / "study" / "ptsm_sizing"
COMMAND = "python benches/ptsm_sizing.py"
FINGER_MIN_UM = 0.30

# The PTSM has no [[spec]] rows yet, so it is judged on the TCM's, which every converter shares.
SPEC_CELL = TCM
ROWS = [("delay_mismatch", "edges", "delay_mismatch_pct", "delay mismatch (%)", 1.0, 1),
        ("slew_mismatch", "edges", "slew_mismatch_pct", "slew mismatch (%)", 1.0, 1),
        ("energy_per_cycle", "energy", "energy_per_cycle_fj", "energy per cycle (fJ)", 1.0, 1),
        ("swing_1mhz_high", "energy", "swing_high_pct", "swing high (%)", 1.0, 1),
        ("swing_1mhz_low", "energy", "swing_low_pct", "swing low (%)", 1.0, 1),
        ("static_power_in_low", "static", "static_power_in_low_nw", "static, IN low (nW)", 1.0, 3),
        ("static_power_in_high", "static", "static_power_in_high_nw", "static, IN high (nW)", 1.0, 1)]

SIZING_CORNERS = ["tt_025C_1v20_vddl0v25", "tt_025C_1v20_vddl0v50", "ss_m40C_1v08_vddl0v25", SF_NAME]

# Slow-input run, period and maximum step per corner. Each half period is several times the
# slowest edge of the three cells there. At ss, -40 C the PTSM's mirror runs on about 0.8 V
# of virtual supply and takes a hundred microseconds or more at 0.5 V as well, so that corner
# gets a 2 ms period where the PCCM4 study used 4 us.
SLOW = {"tt_025C_1v20_vddl0v25": (100e-6, 20e-9), "tt_025C_1v20_vddl0v50": (4e-6, 1e-9),
        "ss_m40C_1v08_vddl0v25": (4e-3, 400e-9), "ss_m40C_1v08_vddl0v50": (2e-3, 100e-9),
        "ss_125C_1v08_vddl0v25": (40e-6, 10e-9), "ss_125C_1v08_vddl0v50": (4e-6, 1e-9),
        SF_NAME: (2e-3, 200e-9)}


# schematic of one sizing

# device, drain, gate, source, bulk, kind, sizing key; XMP4 and XMP1's drain follow the reading
DEVICES = [
    ("XMPI", "inb", "IN", "VDDL", "VDDL", "pmos", "pi"),
    ("XMNI", "inb", "IN", "VSS", "VSS", "nmos", "ni"),
    ("XMND", "VDDH", "VDDH", "vv", "VSS", "nmos", "nd"),
    ("XMN1", "x", "IN", "VSS", "VSS", "nmos", "n1"),
    ("XMN2", "y", "inb", "VSS", "VSS", "nmos", "n2"),
    ("XMP1", "x", "m", "vv", "VDDH", "pmos", "p1"),
    ("XMP2", "m", "m", "vv", "VDDH", "pmos", "p2"),
    ("XMP3", "y", "x", "m", "VDDH", "pmos", "p3"),
    ("XMP4", None, None, None, "VDDH", "pmos", "p4"),
    ("XMN5", "hb", "y", "VSS", "VSS", "nmos", "n5"),
    ("XMN6", "h", "x", "VSS", "VSS", "nmos", "n6"),
    ("XMP5", "hb", "h", "VDDH", "VDDH", "pmos", "p5"),
    ("XMP6", "h", "hb", "VDDH", "VDDH", "pmos", "p6"),
    ("XMN7", "ob", "h", "VSS", "VSS", "nmos", "n7"),
    ("XMP7", "ob", "h", "VDDH", "VDDH", "pmos", "p7"),
    ("XMN8", "OUT", "ob", "VSS", "VSS", "nmos", None),
    ("XMP8", "OUT", "ob", "VDDH", "VDDH", "pmos", None),
]
# the x1 output inverter keeps the sizes of sg13g2_inv_1
OUTPUT = {"XMN8": (0.74, 0.13), "XMP8": (1.12, 0.13)}
KEYS = [key for *_, key in DEVICES if key is not None]

# Which device the modified mirror adds is not in the study's text. Each reading gives
# XMP4's drain, gate and source (None: no XMP4, the plain Wilson) and XMP1's drain.
READINGS = {
    "ptsw": (None, "x", "plain Wilson mirror, PTSW (no XMP4)"),
    "ptsm": (("y", "y", "m"), "x", "diode from m to y, the committed reading"),
    "improved": (("x", "x", "c"), "c", "improved 4-device Wilson: XMP1 drains on c, diode c to x"),
    "diode_m_x": (("x", "x", "m"), "x", "diode from m to x"),
    "copy_y": (("y", "m", "vv"), "x", "second copy of the mirror onto y"),
    "keeper_x_y": (("x", "y", "vv"), "x", "keeper on x, gate on y"),
    "keeper_x_h": (("x", "h", "vv"), "x", "keeper on x, gate on h"),
    "keeper_y_hb": (("y", "hb", "vv"), "x", "keeper on y, gate on hb"),
}


def fingers_of(width: float) -> int:
    """As few fingers as the 3.0 um limit allows."""
    return math.ceil(width / sweep.FINGER_MAX_UM - 1e-9)


def sizes(sizing: dict) -> dict[str, tuple[float, int, float]]:
    """device -> (width um, fingers, length um) of every device, the output inverter's too.
    sizing: key -> (width, length) in um, one key per core device."""
    unknown = sorted(set(sizing) - set(KEYS))
    missing = sorted(set(KEYS) - set(sizing))
    if unknown or missing:
        raise SizingError(f"sizing: unknown {unknown}, missing {missing}")
    out = {}
    for device, *_, key in DEVICES:
        value = OUTPUT[device] if key is None else sizing[key]
        if not (isinstance(value, tuple) and len(value) == 2
                and all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in value)):
            raise SizingError(f"{device} ({key}): {value!r} is not (width, length) in um")
        width, length = float(value[0]), float(value[1])
        count = fingers_of(width) if width > 0 else 1
        sweep.check(device, width, count, length, FINGER_MIN_UM)
        out[device] = (width, count, length)
    return out


def schematic(sizing: dict, reading: str = "ptsm", name: str = CELL) -> str:
    """The cell of one sizing and reading, with the committed device names."""
    if reading not in READINGS:
        raise SizingError(f"reading {reading!r} is not one of {', '.join(READINGS)}")
    added, reference_drain, _ = READINGS[reading]
    found = sizes(sizing)
    lines = [f"* {name}: reading {reading}, written by benches/ptsm_sizing.py",
             f".subckt {name} IN OUT VDDH VDDL VSS"]
    for device, drain, gate, source, bulk, kind, _ in DEVICES:
        if device == "XMP4":
            if added is None:
                continue
            drain, gate, source = added
        if device == "XMP1":
            drain = reference_drain
        width, _, length = found[device]
        lines.append(f"{device} {drain} {gate} {source} {bulk} sg13_lv_{kind} "
                     f"w={width:.2f}u l={length:.2f}u ng=1 m=1")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def device_lines(text: str) -> list[str]:
    """The device lines of a schematic, blanks collapsed."""
    return [" ".join(line.split()) for line in text.splitlines() if line[:1] in "Xx"]


# sizings

FIRST = {"pi": (3.0, 0.13), "ni": (1.0, 0.13), "nd": (1.0, 0.13), "n1": (2.0, 0.13),
         "n2": (2.0, 0.13), "p1": (0.5, 0.13), "p2": (0.5, 0.13), "p3": (0.5, 0.13),
         "p4": (0.5, 0.13), "n5": (1.0, 0.13), "n6": (1.0, 0.13), "p5": (0.3, 2.0),
         "p6": (0.3, 2.0), "n7": (0.3, 0.13), "p7": (0.3, 0.13)}

# grid axes: a key of the sizing, or several sized alike
TIED = {"n12": ["n1", "n2"], "p123": ["p1", "p2", "p3"], "n56": ["n5", "n6"],
        "p56": ["p5", "p6"], "i": ["pi", "ni"]}


def grid(axes: dict[str, list], base: dict = FIRST) -> dict[str, dict]:
    """Every combination of the axes over base, named by their values. A value is a width
    (the length stays) or (width, length)."""
    out = {}
    for values in itertools.product(*axes.values()):
        sizing = dict(base)
        tags = []
        for axis, value in zip(axes, values):
            keys = TIED.get(axis, [axis])
            if any(key not in KEYS for key in keys):
                raise SizingError(f"no axis {axis}")
            for key in keys:
                sizing[key] = value if isinstance(value, tuple) else (value, sizing[key][1])
            tags.append(f"{axis}-{value[0]:g}@{value[1]:g}" if isinstance(value, tuple)
                        else f"{axis}-{value:g}")
        out["_".join(tags)] = sizing
    return out


SIZINGS = {"first": dict(FIRST)}
# one group at a time from the first sizing
for axes in ({"p56": [(0.3, 4.0), (0.3, 6.0)]}, {"n56": [0.5, 2.0]},
             {"nd": [(1.0, 0.15), (1.0, 0.2)]}, {"p1": [0.8]}, {"p2": [1.0]}, {"p4": [0.3]},
             {"n1": [3.0]}, {"n7": [(0.3, 1.0)]}):
    SIZINGS = added(SIZINGS, grid(axes))
# the mirror against its diode, with XMP4 at 0.30 um, the latch PMOS 6 um long and XMN7 1 um
MIRROR = dict(FIRST, p4=(0.3, 0.13), p5=(0.3, 6.0), p6=(0.3, 6.0), n7=(0.3, 1.0))
SIZINGS = added(SIZINGS, grid({"p1": [0.5, 0.65, 0.8], "p2": [0.75, 1.0],
                               "nd": [(1.0, 0.15), (1.0, 0.2)]}, MIRROR))
# the latch and the inverter after it, on the chosen mirror
LATCH = dict(MIRROR, p1=(0.65, 0.13), p2=(1.0, 0.13), nd=(1.0, 0.15))
SIZINGS = added(SIZINGS, grid({"p56": [(0.3, 2.0), (0.3, 4.0), (0.3, 6.0)], "n56": [0.75, 1.0],
                               "n7": [(0.3, 0.13), (0.3, 1.0)]}, LATCH))
CHOSEN_NAME = "p1-0.5_p2-0.75_nd-1@0.15"
CHOSEN = SIZINGS[CHOSEN_NAME]


# runs

def candidates(names: list[str]) -> dict[str, tuple[str, dict]]:
    """name -> (reading, sizing): a sizing of SIZINGS under the committed reading, or a
    reading of READINGS with the first sizing."""
    out = {}
    for name in names:
        if name in SIZINGS:
            out[name] = ("ptsm", SIZINGS[name])
        elif name in READINGS:
            out[name] = (name, FIRST)
        else:
            raise SizingError(f"no sizing or reading {name}")
    return out


def jobs_of(runs: dict[str, tuple[str, dict]], corners: dict, kit) -> dict:
    """(name, corner, 'fast' or 'slow') -> (folder, deck); each schematic is written beside
    its runs."""
    jobs = {}
    for name, (reading, sizing) in runs.items():
        folder = TOP / name
        sweep.emptied(folder, TOP)
        path = folder / f"{CELL}.spice"
        path.write_text(schematic(sizing, reading))
        found = sweep.schematic_jobs(folder, DUTS, REFERENCES + [path], corners, SLOW, kit)
        jobs.update({(name, *key): job for key, job in found.items()})
    return jobs


def simulate(runs: dict[str, tuple[str, dict]], corners: dict, kit, workers: int) -> dict:
    """name -> corner -> tag -> figures; a name whose run failed holds 'error'."""
    return sweep.schematic_results(jobs_of(runs, corners, kit), list(runs), corners, list(DUTS), kit,
                                   workers)


# criteria

def criteria(paths=sweep.SPEC_FILES) -> list[sweep.Criterion]:
    return sweep.cell_criteria(SPEC_CELL, ROWS, paths)


def unjudged(paths=sweep.SPEC_FILES) -> list[str]:
    """The names of the TCM's rows on benches this sweep does not run."""
    judged = {sweep.spec_figure(SPEC_CELL, bench, figure) for _, bench, figure, *_ in ROWS}
    names = []
    for path in paths:
        try:
            rows = tomllib.loads(path.read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as err:
            raise SizingError(f"{path}: {err}") from err
        names += [r.get("name", "?") for r in rows
                  if r.get("cell") == SPEC_CELL and r.get("figure") not in judged]
    return names


def judged(result: dict) -> dict[str, dict]:
    """tag -> corner -> the sign-off benches' figures of one name's runs."""
    return {tag: {corner: sweep.bench_figures(figures[tag], vdd(corner))
                  for corner, figures in result.items()} for tag in DUTS}


@functools.cache
def vdd(corner: str) -> float:
    return sweep.study_corners([corner], SLOW)[corner]["vdd"]


# tables

HEAD = ["sizing", "corner", "cell", "converts", "follows 1 MHz", "energy per cycle (fJ)",
        "swing high / low (%)", "rise / fall delay (ns)", "rise / fall slew (ns)",
        "delay / slew mismatch (%)", "static, IN low / high (nW)", "misses"]

SHORT = {"delay_mismatch": "delay", "slew_mismatch": "slew", "energy_per_cycle": "energy",
         "swing_1mhz_high": "swing high", "swing_1mhz_low": "swing low",
         "static_power_in_low": "static low", "static_power_in_high": "static high"}


def rows(name: str, result: dict, rules: list, beside: bool = True) -> list[list[str]]:
    if "error" in result:
        return [[name, "", "", f"error: {result['error']}"] + [""] * (len(HEAD) - 4)]
    out = []
    benches = judged(result)
    for corner, figures in result.items():
        for tag in (DUTS if beside else ["ptsm"]):
            f, b = figures[tag], benches[tag][corner]
            missed = [SHORT[m.split(" at ")[0]] for m in sweep.misses({corner: b}, rules)]
            out.append([
                name if not out else "", corner if tag == next(iter(DUTS)) or not beside else "",
                DUTS[tag], "yes" if f["converts"] else "no", "yes" if f["follows"] else "no",
                number(f["energy_fj"], 1, 1),
                f"{number(b['energy']['swing_high_pct'], 1, 1)} / "
                f"{number(b['energy']['swing_low_pct'], 1, 1)}",
                f"{number(f['tpd_rise_s'], 1e9, 1)} / {number(f['tpd_fall_s'], 1e9, 1)}",
                f"{number(f['slew_rise_s'], 1e9, 2)} / {number(f['slew_fall_s'], 1e9, 2)}",
                f"{number(b['edges']['delay_mismatch_pct'], 1, 1)} / "
                f"{number(b['edges']['slew_mismatch_pct'], 1, 1)}",
                f"{number(f['static_low_nw'], 1, 3)} / {number(f['static_high_nw'], 1, 1)}",
                ", ".join(missed) or "none"])
    return out


def summary(name: str, result: dict, rules: list) -> str:
    """The PTSM's misses over the corners, where it converts and follows 1 MHz, and its
    greatest energy per cycle and static power."""
    if "error" in result:
        return f"{name}: error"
    benches = judged(result)["ptsm"]
    missed = sweep.misses(benches, rules)
    energy = sweep.worst({c: b["energy"]["energy_per_cycle_fj"] for c, b in benches.items()})
    static = sweep.worst({c: max(b["static"].values()) for c, b in benches.items()})
    fails = [c for c, f in result.items() if not f["ptsm"]["converts"]]
    slow = [c for c, f in result.items() if not f["ptsm"]["follows"]]
    return (f"{name}: {len(missed)} misses; "
            + (f"does not convert at {', '.join(fails)}; " if fails else "converts at every corner; ")
            + (f"does not follow 1 MHz at {', '.join(slow)}; " if slow else "follows 1 MHz at every corner; ")
            + f"most energy "
            f"{number(energy[1], 1, 1)} fJ ({energy[0]}), most static power "
            f"{number(static[1], 1, 1)} nW ({static[0]})")


def compact_rows(name: str, result: dict, rules: list, tags: list[str], width: int) -> list[list[str]]:
    """One row per cell: misses over the corners, where it does not convert, its greatest
    energy per cycle and static power, and each corner's edges and their mismatch."""
    if "error" in result:
        return [[name, f"error: {result['error']}"] + [""] * (width - 2)]
    out = []
    benches = judged(result)
    for tag in tags:
        b = benches[tag]
        energy = sweep.worst({c: x["energy"]["energy_per_cycle_fj"] for c, x in b.items()})
        static = sweep.worst({c: max(x["static"].values()) for c, x in b.items()})
        stuck = [SHORT_CORNERS[c] for c, f in result.items() if not f[tag]["converts"]]
        row = [name if tag == "ptsm" else f"{DUTS[tag]}, same runs",
               f"{len(sweep.misses(b, rules))}; {', '.join(stuck) or 'none'}",
               f"{number(energy[1], 1, 1)} ({SHORT_CORNERS[energy[0]]})",
               f"{number(static[1], 1, 1)} ({SHORT_CORNERS[static[0]]})"]
        for corner, f in result.items():
            edges = b[corner]["edges"]
            row.append(f"{number(f[tag]['tpd_rise_s'], 1e9, 0)} / {number(f[tag]['tpd_fall_s'], 1e9, 0)}; "
                       f"{number(edges['delay_mismatch_pct'], 1, 0)} / "
                       f"{number(edges['slew_mismatch_pct'], 1, 0)}")
        out.append(row)
    return out


SHORT_CORNERS = {"tt_025C_1v20_vddl0v25": "tt 0.25", "tt_025C_1v20_vddl0v50": "tt 0.50",
                 "ss_m40C_1v08_vddl0v25": "ss -40 C 0.25", "ss_m40C_1v08_vddl0v50": "ss -40 C 0.50",
                 "ss_125C_1v08_vddl0v25": "ss 125 C 0.25", "ss_125C_1v08_vddl0v50": "ss 125 C 0.50",
                 SF_NAME: "sf -40 C 0.25"}


def compact(results: dict, rules: list, beside: str = "first") -> str:
    """The compact table: the PTSM's rows, with the references' rows after the first name
    (beside 'first'), after every name ('every') or nowhere ('none')."""
    corners = next((list(r) for r in results.values() if "error" not in r), [])
    head = ["sizing", "misses; does not convert at", "most energy per cycle (fJ)",
            "most static power (nW)"] + [f"{SHORT_CORNERS[c]}: rise / fall delay (ns); delay / "
                                         "slew mismatch (%)" for c in corners]
    body = []
    for i, (name, result) in enumerate(results.items()):
        shown = beside == "every" or (beside == "first" and i == 0)
        body += compact_rows(name, result, rules, ["ptsm", "tcm", "pccm4"] if shown else ["ptsm"],
                             len(head))
    return sweep.markdown(head, body)


def table(results: dict, rules: list, beside: str = "every") -> str:
    body = []
    for i, (name, result) in enumerate(results.items()):
        body += rows(name, result, rules, beside == "every" or (beside == "first" and i == 0))
    return sweep.markdown(HEAD, body)


# margin at the slow-NMOS, fast-PMOS corner

# VDDL from 0.30 V down to 0.10 V in 10 mV steps, at sf, -40 C, VDDH 1.32 V; each run is the
# corner's slow run with its fixed period, so a cell converts when its edges fit in 1 ms.
MARGIN_VDDL = [round(0.30 - 0.01 * k, 2) for k in range(21)]
MARGIN_PERIOD = SLOW[SF_NAME]


def least_converting(found: dict[float, bool]) -> float:
    """The least VDDL down to which every VDDL of the list converts, from its top. A cell that
    does not convert at the top of the list has no margin on it, which is an error."""
    if not found:
        raise SizingError("no VDDL was run")
    ordered = sorted(found, reverse=True)
    if not found[ordered[0]]:
        raise SizingError(f"does not convert at {ordered[0]:g} V, the top of the list")
    least = ordered[0]
    for value in ordered[1:]:
        if not found[value]:
            break
        least = value
    return least


def margin(sizing: dict, reading: str, kit, workers: int) -> dict[str, dict[float, dict]]:
    """tag -> VDDL -> slow-run figures with 'converts', at the sf corner."""
    folder = TOP / "margin"
    sweep.emptied(folder, TOP)
    path = folder / f"{CELL}.spice"
    path.write_text(schematic(sizing, reading))
    period, step = MARGIN_PERIOD
    jobs = {}
    for value in MARGIN_VDDL:
        corner = dict(sweep.SF, vddl=value)
        jobs[value] = (folder / f"vddl{value:.2f}",
                       spice.deck(sweep.slow_bench(DUTS, period, step), corner, kit,
                                  REFERENCES + [path]))
    logs = sweep.run_decks(jobs, kit, workers)
    out = {tag: {} for tag in DUTS}
    for value, log in logs.items():
        if isinstance(log, Exception):
            raise log
        for tag, figures in sweep.read_slow(log, list(DUTS)).items():
            figures["converts"] = sweep.converts(figures, sweep.SF["vdd"])
            out[tag][value] = figures
    return out


def margin_text(found: dict[str, dict[float, dict]]) -> str:
    head = ["VDDL (V)"] + [f"{DUTS[tag]}: converts, rise / fall delay (us)" for tag in DUTS]
    body = []
    for value in MARGIN_VDDL:
        row = [f"{value:.2f}"]
        for tag in DUTS:
            f = found[tag][value]
            row.append(f"{'yes' if f['converts'] else 'no'}, {number(f['tpd_rise_s'], 1e6, 2)} / "
                       f"{number(f['tpd_fall_s'], 1e6, 2)}")
        body.append(row)
    lines = [sweep.markdown(head, body), ""]
    for tag in DUTS:
        try:
            value = least_converting({v: f["converts"] for v, f in found[tag].items()})
            least = f"{value:.2f} V" + (", the bottom of the list" if value == min(MARGIN_VDDL) else "")
        except SizingError as err:
            least = f"none: {err}"
        lines.append(f"{DUTS[tag]}: least VDDL that converts at {SF_NAME}: {least}")
    return "\n".join(lines)


# VDDL at tt, 25 C

# VDDL -> slow-input period and maximum step; below 250 mV to look for the crossing there
VDDL_SWEEP = {0.15: (1e-3, 200e-9), 0.175: (1e-3, 200e-9), 0.20: (1e-3, 200e-9),
              0.225: (100e-6, 20e-9), 0.25: (100e-6, 20e-9), 0.275: (100e-6, 20e-9),
              0.30: (100e-6, 20e-9), 0.35: (10e-6, 2e-9), 0.40: (10e-6, 2e-9),
              0.45: (10e-6, 2e-9), 0.50: (10e-6, 2e-9)}


def vddl_sweep(sizing: dict, reading: str, kit, workers: int) -> dict[float, dict]:
    """VDDL -> tag -> figures of the 1 MHz and the slow run at tt, 25 C, VDDH 1.2 V."""
    folder = TOP / "vddl"
    sweep.emptied(folder, TOP)
    path = folder / f"{CELL}.spice"
    path.write_text(schematic(sizing, reading))
    corners = {f"tt_025C_1v20_vddl{value:.3f}": {"process": "tt", "temp": 25.0, "vdd": 1.2,
                                                 "vddl": value} for value in VDDL_SWEEP}
    periods = {name: VDDL_SWEEP[corner["vddl"]] for name, corner in corners.items()}
    jobs = sweep.schematic_jobs(folder, DUTS, REFERENCES + [path], corners, periods, kit)
    logs = sweep.run_decks(jobs, kit, workers)
    found = sweep.schematic_figures(logs, corners, list(DUTS))
    return {corner["vddl"]: found[name] for name, corner in corners.items()}


def mean_delay(f: dict) -> float | None:
    if f["tpd_rise_s"] is None or f["tpd_fall_s"] is None:
        return None
    return 0.5 * (f["tpd_rise_s"] + f["tpd_fall_s"])


def crossings(found: dict[float, dict]) -> list[float]:
    """The VDDL values where the TCM's mean delay over the PTSM's passes 1, each interpolated
    linearly between the neighbouring points of the sweep; a failed delay ends no interval."""
    ratios = []
    for value in sorted(found):
        tcm, ptsm = mean_delay(found[value]["tcm"]), mean_delay(found[value]["ptsm"])
        if None not in (tcm, ptsm):
            ratios.append((value, tcm / ptsm))
    out = []
    for (v0, r0), (v1, r1) in zip(ratios, ratios[1:]):
        if (r0 - 1) * (r1 - 1) < 0:
            out.append(v0 + (1 - r0) * (v1 - v0) / (r1 - r0))
    return out


def vddl_text(found: dict[float, dict]) -> str:
    head = ["VDDL (V)"] + [f"{DUTS[t]}: mean delay (ns), energy per cycle (fJ)" for t in DUTS] \
        + ["TCM over PTSM, delay", "PTSM over TCM, energy"]
    body = []
    for value, figures in found.items():
        row = [f"{value:.3f}"]
        for tag in DUTS:
            f = figures[tag]
            row.append(f"{number(mean_delay(f), 1e9, 1)}, {number(f['energy_fj'], 1, 1)}"
                       + ("" if f["follows"] else " (does not follow 1 MHz)"))
        tcm, ptsm = mean_delay(figures["tcm"]), mean_delay(figures["ptsm"])
        row.append("failed" if None in (tcm, ptsm) else f"{tcm / ptsm:.2f}")
        row.append(f"{figures['ptsm']['energy_fj'] / figures['tcm']['energy_fj']:.2f}")
        body.append(row)
    found_at = crossings(found)
    return sweep.markdown(head, body) + "\n\nThe TCM's mean delay equals the PTSM's at " + (
        ", ".join(f"{v:.3f} V" for v in found_at) if found_at else "no VDDL of the sweep") + "."


# second simulation

SIGN_OFF_BENCHES = {"energy": REPO / "benches" / "energy.sp", "static": REPO / "benches" / "static.sp",
                    "edges": REPO / "benches" / "edges.sp"}
SECOND_LOAD = "10f"


def on_dut_lines(bench_text: str, old: str = PCCM4, new: str = CELL) -> str:
    """The sign-off bench with new wherever it names old: on old's instance lines and in
    old's figure names."""
    lines = bench_text.splitlines()
    dut_lines = [line for line in lines if line[:1] in "Xx" and line.split()[-1:] == [old]]
    if not dut_lines:
        raise SizingError(f"the bench has no instance of {old}")
    if new in bench_text:
        raise SizingError(f"the bench already names {new}")
    return bench_text.replace(old, new)


def second(corner_name: str, sizing: dict, reading: str, kit) -> dict[str, tuple[float, float]]:
    """figure -> (sign-off bench, this study's bench) for the PTSM at one corner: energy per
    cycle and static power from copies of the energy and static benches, delays from a copy
    of the edge bench and from the study's slow run at its load, period and step."""
    corner = sweep.study_corners([corner_name], SLOW)[corner_name]
    folder = TOP / "second" / corner_name
    sweep.emptied(folder, TOP)
    path = folder / f"{CELL}.spice"
    path.write_text(schematic(sizing, reading))
    includes = [REFERENCES[0], path]
    logs = {}
    for name, bench in SIGN_OFF_BENCHES.items():
        text = on_dut_lines(bench.read_text())
        (folder / f"{name}.sp").write_text(text)
        logs[name] = spice.run(folder / name, spice.deck(text, corner, kit, includes), kit)
    edge = spice.figures(logs["edges"], ["edge_expected_s", "tran_max_step_s"])
    cells = {"tcm": TCM, "ptsm": CELL}
    study = {"fast": spice.run(folder / "study_fast", spice.deck(sweep.fast_bench(cells), corner,
                                                                   kit, includes), kit),
             "slow": spice.run(folder / "study_slow", spice.deck(
                 sweep.slow_bench(cells, 20 * edge["edge_expected_s"], edge["tran_max_step_s"],
                                  SECOND_LOAD), corner, kit, includes), kit)}
    fast = sweep.read_fast(study["fast"], list(cells))["ptsm"]
    slow = sweep.read_slow(study["slow"], list(cells))["ptsm"]
    signed = {}
    for name, figures in (("energy", ["energy_per_cycle_fj"]),
                          ("static", ["static_power_in_low_nw", "static_power_in_high_nw"]),
                          ("edges", ["tpd_rise_s", "tpd_fall_s"])):
        found = spice.figures(logs[name], [f"{CELL}_{figure}" for figure in figures])
        signed.update({figure: found[f"{CELL}_{figure}"] for figure in figures})
    return {"energy per cycle (fJ)": (signed["energy_per_cycle_fj"], fast["energy_fj"]),
            "static power, IN low (nW)": (signed["static_power_in_low_nw"], fast["static_low_nw"]),
            "static power, IN high (nW)": (signed["static_power_in_high_nw"], fast["static_high_nw"]),
            "rise delay (ns)": (1e9 * signed["tpd_rise_s"], 1e9 * slow["tpd_rise_s"]),
            "fall delay (ns)": (1e9 * signed["tpd_fall_s"], 1e9 * slow["tpd_fall_s"])}


# command line

def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--sizings", nargs="+", default=None,
                    help="names of SIZINGS or READINGS (default: every sizing)")
    ap.add_argument("--readings", action="store_true", help="every reading with the first sizing")
    ap.add_argument("--corners", nargs="+", default=SIZING_CORNERS,
                    help=f"corners of the limits file or {SF_NAME}; 'all' for every one")
    ap.add_argument("--beside", choices=["every", "first", "none"], default="every",
                    help="the committed TCM and PCCM4 beside every sizing, the first only, or none")
    ap.add_argument("--compact", action="store_true",
                    help="one row per sizing: misses, greatest energy and static power, edges")
    ap.add_argument("--margin", action="store_true", help=f"least VDDL that converts at {SF_NAME}")
    ap.add_argument("--vddl", action="store_true", help="VDDL sweep at tt, 25 C, VDDH 1.2 V")
    ap.add_argument("--second", metavar="CORNER", help="the chosen sizing through copies of the "
                    "sign-off energy, static and edge benches")
    ap.add_argument("--jobs", type=int, default=3, help="ngspice runs at a time, at most 3")
    args = ap.parse_args(argv)
    command = f"{COMMAND} {' '.join(argv)}".rstrip()

    try:
        if not 1 <= args.jobs <= 3:
            raise SizingError("--jobs must be 1, 2 or 3")
        kit = kitmod.load()
        one = candidates(args.sizings or [CHOSEN_NAME])
        if args.margin or args.vddl or args.second:
            if len(one) != 1:
                raise SizingError("--margin, --vddl and --second take one sizing")
            name, (reading, sizing) = next(iter(one.items()))
            print(f"command: {command}")
            print(f"{CELL} {name}, reading {reading}, beside the committed {TCM} and {PCCM4}; "
                  f"schematics, {sweep.LOAD}F on OUT")
            if args.margin:
                print(f"slow input at {SF_NAME} with VDDL changed, period "
                      f"{MARGIN_PERIOD[0] * 1e3:g} ms, 10 ns edges; converts: OUT past 90 % and "
                      "10 % of VDDH in the second period")
                print()
                print(margin_text(margin(sizing, reading, kit, args.jobs)))
            if args.vddl:
                print("tt, 25 C, VDDH 1.2 V; delays from a slow input with 10 ns edges, periods "
                      + ", ".join(f"{v:g} V {period * 1e6:g} us" for v, (period, _) in VDDL_SWEEP.items())
                      + "; energy per cycle at 1 MHz")
                print()
                print(vddl_text(vddl_sweep(sizing, reading, kit, args.jobs)))
            if args.second:
                found = second(args.second, sizing, reading, kit)
                print(f"copies of benches/energy.sp, static.sp and edges.sp with {CELL} in place "
                      f"of {PCCM4}, at {args.second}; the study's slow run at the edge bench's "
                      f"load ({SECOND_LOAD}F), period and maximum step")
                print()
                print(sweep.markdown(["figure", "sign-off bench copy", "study bench", "difference (%)"],
                                     [[k, f"{a:.6g}", f"{b:.6g}", f"{100 * (b - a) / a:+.3f}"]
                                      for k, (a, b) in found.items()]))
            return 0

        names = list(READINGS) if args.readings else (args.sizings or list(SIZINGS))
        runs = candidates(names)
        corner_names = list(SLOW) if args.corners == ["all"] else args.corners
        corners = sweep.study_corners(corner_names, SLOW)
        rules = criteria()
        left = unjudged()
        results = simulate(runs, corners, kit, args.jobs)
    except (SizingError, SpiceError, KitError) as err:
        print(f"ptsm_sizing: {err}", file=sys.stderr)
        return 1

    print(f"command: {command}")
    print(f"schematics; {sweep.LOAD}F on OUT; 1 MHz with 1 ns edges, second period; slow input "
          f"with 10 ns edges, periods {', '.join(f'{c} {SLOW[c][0] * 1e6:g} us' for c in corners)}. "
          "Delays, slews and their mismatch from the slow run, energy and swing from the 1 MHz "
          "run, static power from its operating point.")
    print(f"misses: {CELL} has no [[spec]] rows yet, so every cell is judged on {SPEC_CELL}'s, "
          f"which every converter shares, from "
          f"{' and '.join(str(f.relative_to(REPO)) for f in sweep.SPEC_FILES)}: "
          f"{', '.join(f'{r.row} {r.bound} {r.limit:g}' for r in rules)}. Not judged here: "
          f"{', '.join(left) or 'none'}.")
    if args.beside != "every":
        print(f"{TCM} and {PCCM4} are in every run; their rows are shown "
              + ("with the first sizing only." if args.beside == "first" else "nowhere."))
    print()
    for name, (reading, sizing) in runs.items():
        print(f"{name}: reading {reading} ({READINGS[reading][2]}); " + " ".join(
            f"{key} {w:.2f}" + (f"@{l:.2f}" if abs(l - sweep.LENGTH_MIN_UM) > 1e-9 else "")
            for key, (w, l) in sizing.items()))
    print()
    if args.compact:
        print(compact(results, rules, args.beside))
    else:
        print(table(results, rules, args.beside))
        print()
        for name, result in results.items():
            print(summary(name, result, rules))
    failed = [name for name, result in results.items() if "error" in result]
    if failed:
        print(f"\nptsm_sizing: no figures for {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
