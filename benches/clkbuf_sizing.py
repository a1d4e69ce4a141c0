"""Sizing sweep of nu_clkbuf_x8 through copies of benches/clkbuf_edges.sp, on the schematic and
on the extracted cell."""
from __future__ import annotations

import argparse
import math
import re
import sys
import types
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))
sys.path.insert(0, str(REPO / "benches"))

import sizing as sweep  # noqa: E402
from nushift import kit as kitmod  # noqa: E402
from nushift import spice  # noqa: E402
from nushift.kit import KitError  # noqa: E402
from nushift.spice import SpiceError  # noqa: E402
from sizing import FINGER_MAX_UM, SF_NAME, SizingError, added, markdown  # noqa: E402

CELL = "nu_clkbuf_x8"
KIT_CELL = "sg13g2_buf_8"
BENCH = REPO / "benches" / "clkbuf_edges.sp"
SCHEMATIC = REPO / "cells" / CELL / f"{CELL}.spice"
INTENT = REPO / "cells" / CELL / f"{CELL}.toml"
EXTRACTED = REPO / "build" / "extracted" / f"{CELL}.spice"
TOP = REPO / "build" / "study" / "clkbuf_sizing"
COMMAND = "python benches/clkbuf_sizing.py"

FINGER_MIN_UM = 0.30
GRID_NM = 5
LENGTH_UM = 0.13
KIT_OUTPUT_NMOS_UM = 5.92
LOAD = "100f"
LOADS = ["20f", "500f"]
# The sweep's cells of four inverters (at ss) and the chain at 500 fF take longer than the
# deck's 1 ns half period to pass an edge down the chain, so those runs keep 4 ns.
SLOW_PERIOD = "4n"

TT = "tt_025C_1v20_vddl0v25"
COLD = "ss_m40C_1v08_vddl0v25"
HOT = "ss_125C_1v08_vddl0v25"
SIZING_CORNERS = [TT, COLD, HOT]
CHECK_CORNERS = SIZING_CORNERS + [SF_NAME]

# chain figures of the third buffer and of the chain of four, per sizing
EDGES = ["tpd_rise_s", "tpd_fall_s", "slew_rise_s", "slew_fall_s", "delay_mismatch_pct",
         "slew_mismatch_pct", "in_slew_rise_s", "in_slew_fall_s", "chain4_high_s",
         "dcd_chain4_ps"]
# the sign-off deck's figures of either cell, its name in front
CELL_FIGURES = EDGES + ["dcd_chain4_pct", "input_cap_ff", "leakage_in_low_nw",
                        "leakage_in_high_nw"]
ANCHOR = ["tpd_rise_s", "tpd_fall_s", "slew_rise_s", "slew_fall_s", "delay_mismatch_pct",
          "slew_mismatch_pct", "energy_per_transition_fj"]
RATIOS = ["delay_mismatch_over_kit", "slew_mismatch_over_kit"]


# sizes

def fold(width: float) -> tuple[int, float]:
    """(fingers, finger width um): as few fingers as the 3.00 um limit allows, each on the
    grid and at least the least finger."""
    if width <= 0:
        raise SizingError(f"width {width:g} um")
    fingers = math.ceil(width / FINGER_MAX_UM - 1e-9)
    finger = on_grid(width, fingers, "width")
    if finger < FINGER_MIN_UM - 1e-9:
        raise SizingError(f"{width:g} um is {finger:g} um a finger, under {FINGER_MIN_UM} um")
    return fingers, finger


def on_grid(width: float, fingers: int, device: str) -> float:
    """The finger width (um) of width in fingers, which must lie on the grid."""
    finger_nm = width * 1000 / fingers
    if abs(finger_nm - GRID_NM * round(finger_nm / GRID_NM)) > 1e-6:
        raise SizingError(f"{device}: {width:g} um in {fingers} fingers is {finger_nm:g} nm a "
                          f"finger, off the {GRID_NM} nm grid")
    return round(finger_nm) / 1000


def foldable(width: float) -> float:
    """The width nearest to width that folds into whole fingers on the grid."""
    fingers = math.ceil(width / FINGER_MAX_UM - 1e-9)
    step = GRID_NM * fingers
    return round(width * 1000 / step) * step / 1000


def nodes(count: int) -> list[str]:
    """IN, the inner nodes a, b, c ... and OUT of a chain of count inverters."""
    if count < 2 or count % 2:
        raise SizingError(f"{count} inverters: a buffer needs an even number, at least 2")
    return ["IN"] + [chr(ord("a") + k) for k in range(count - 1)] + ["OUT"]


def schematic(stages: list[tuple[float, float]], name: str = CELL, fingered: bool = True,
              fingers_of: dict[str, int] | None = None) -> str:
    """The cell with stage k's NMOS and PMOS (widths in um) as XMNk and XMPk. Fingered, each
    device is its drawn fingers (w one finger, m the count), as the layout draws it; else one
    device of the whole width, ng=1 m=1, as the committed schematic writes it. fingers_of
    keeps a device's count where a fault keeps it."""
    chain = nodes(len(stages))
    lines = [f"* {name}: written by benches/clkbuf_sizing.py",
             f".subckt {name} IN OUT VDDH VDDL VSS"]
    for k, widths in enumerate(stages, 1):
        for kind, width in zip(("n", "p"), widths):
            fingers = (fingers_of or {}).get(f"XM{kind.upper()}{k}") or fold(width)[0]
            finger = on_grid(width, fingers, f"XM{kind.upper()}{k}")
            size = (f"w={finger:.3f}u l={LENGTH_UM}u ng=1 m={fingers}" if fingered
                    else f"w={width:.3f}u l={LENGTH_UM}u ng=1 m=1")
            supply = "VSS" if kind == "n" else "VDDH"
            lines.append(f"XM{kind.upper()}{k} {chain[k]} {chain[k - 1]} {supply} {supply} "
                         f"sg13_lv_{kind}mos {size}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def width_text(width: float) -> str:
    """2.96, 14.50, 1.975: two decimals unless the grid needs three."""
    return f"{width:.2f}" if abs(width * 100 - round(width * 100)) < 1e-6 else f"{width:.3f}"


def widths_text(stages: list[tuple[float, float]]) -> str:
    return ", ".join(f"{width_text(n)} / {width_text(p)}" for n, p in stages)


def halved(stages: list[tuple[float, float]]) -> list[tuple[float, float]]:
    """The fault clkbuf_x8_pmos_halved: the output stage's PMOS at half width in as many
    fingers as before."""
    n_um, p_um = stages[-1]
    on_grid(p_um / 2, fold(p_um)[0], f"XMP{len(stages)} halved")
    return stages[:-1] + [(n_um, p_um / 2)]


def halved_fingers(stages: list[tuple[float, float]]) -> dict[str, int]:
    return {f"XMP{len(stages)}": fold(stages[-1][1])[0]}


def sized(schematic_text: str, intent_text: str, stages: list[tuple[float, float]],
          fingers_of: dict[str, int] | None = None) -> tuple[str, str]:
    """The committed schematic and intent with each XMNk and XMPk at the stages' widths: the
    device lines' w=, the '* fingers:' comments and the intent's [fingers] counts. fingers_of
    keeps a device's count where a fault keeps it."""
    lines = schematic_text.splitlines()
    counts = {}
    for k, widths in enumerate(stages, 1):
        for kind, width in zip(("N", "P"), widths):
            device = f"XM{kind}{k}"
            fingers = (fingers_of or {}).get(device) or fold(width)[0]
            finger = on_grid(width, fingers, device)
            counts[device] = fingers
            found = [i for i, line in enumerate(lines) if line.split()[:1] == [device]]
            if len(found) != 1:
                raise SizingError(f"{device}: {len(found)} device lines in the schematic, "
                                  "expected 1")
            line, n = re.subn(r"\bw=\S+", f"w={width_text(width)}u", lines[found[0]])
            if n != 1:
                raise SizingError(f"{device}: the device line has no single w=")
            lines[found[0]] = line
            comment = [i for i, line in enumerate(lines)
                       if line.startswith("* fingers:") and re.search(rf"\b{device} \d+ x ", line)]
            if len(comment) != 1:
                raise SizingError(f"{device}: {len(comment)} '* fingers:' comments, expected 1")
            lines[comment[0]] = re.sub(rf"\b{device} \d+ x [\d.]+ um",
                                       f"{device} {fingers} x {width_text(finger)} um",
                                       lines[comment[0]])
    known = {line.split()[0] for line in lines if line[:1] in "Xx"}
    if known != set(counts):
        raise SizingError(f"the schematic has devices {sorted(known)}, the sizing {sorted(counts)}")

    head = re.search(r"(?m)^\[fingers\]\s*$", intent_text)
    if head is None:
        raise SizingError("the intent has no [fingers] table")
    tail = re.search(r"(?m)^\[", intent_text[head.end():])
    end = head.end() + (tail.start() if tail else len(intent_text) - head.end())
    table = intent_text[head.end():end]
    for device, fingers in counts.items():
        table, n = re.subn(rf"(?m)^{device}[ \t]*=[ \t]*\d+[ \t]*$", f"{device} = {fingers}",
                           table)
        if n != 1:
            raise SizingError(f"{device}: {n} lines in the intent's [fingers] table, expected 1")
    return "\n".join(lines) + "\n", intent_text[:head.end()] + table + intent_text[end:]


# sizings

def two_stage(taper: float, first_ratio: float, output_ratio: float,
              output_n: float = KIT_OUTPUT_NMOS_UM) -> list[tuple[float, float]]:
    """Output NMOS output_n, first NMOS output_n / taper, each PMOS its stage's P/N times."""
    first_n = foldable(output_n / taper)
    return [(first_n, foldable(first_ratio * first_n)),
            (foldable(output_n), foldable(output_ratio * output_n))]


def four_stage(taper: float, ratio: float, output_ratio: float,
               output_n: float = KIT_OUTPUT_NMOS_UM) -> list[tuple[float, float]]:
    """Each stage taper times the one before it, the last at output_n; P/N ratio in the
    first three stages, output_ratio in the last."""
    out = []
    for k in (3, 2, 1):
        n_um = foldable(max(output_n / taper ** k, FINGER_MIN_UM))
        out.append((n_um, foldable(ratio * n_um)))
    return out + [(foldable(output_n), foldable(output_ratio * output_n))]


# The P/N ratio of the output stage sets the output slews and that of the first stage the
# balance of the two delays, so both are swept at the middle taper, then finer where both
# matched, then the taper and the stage count around that.
SIZINGS = {f"2 stages, taper 3, P/N {first:g} / {output:g}": two_stage(3, first, output)
           for first in (2.0, 2.25, 2.5, 2.75) for output in (2.1, 2.3, 2.5)}
SIZINGS = added(SIZINGS, {f"2 stages, taper 3, P/N {first:g} / {output:g}":
                          two_stage(3, first, output)
                          for first in (2.4, 2.5, 2.6) for output in (2.4, 2.45)})
SIZINGS = added(SIZINGS, {f"2 stages, taper {taper}, P/N {first:g} / {output:g}":
                          two_stage(taper, first, output)
                          for taper in (2, 4) for first in (2.25, 2.5) for output in (2.3, 2.45)})
SIZINGS = added(SIZINGS, {f"4 stages, taper {taper}, P/N 2.5 / {output:g}":
                          four_stage(taper, 2.5, output)
                          for taper in (2, 3) for output in (2.3, 2.45)})
CHOSEN_NAME = "2 stages, taper 3, P/N 2.5 / 2.45"
CHOSEN = SIZINGS[CHOSEN_NAME]


# decks

def sections(bench_text: str) -> dict[str, list[str]]:
    """The sign-off deck's lines that a chain copy takes: its head (title to the window
    source), the chain's instances and measures, the clock's high time, the options, step
    and transient, and the control block from the transient on."""
    lines = bench_text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.startswith("XN1 ")]
    if len(starts) != 1:
        raise SizingError(f"{BENCH.name}: {len(starts)} XN1 instances, expected 1")
    out = {"head": [line for line in lines[:starts[0]] if not line.startswith("* chains")],
           "chain": [line for line in lines if re.match(r"(XN|CN)[1-4] ", line)],
           "measures": [line for line in lines if re.match(rf"\.meas tran {CELL}_\w+ ", line)
                        and not re.search(r"over_kit|_q_in_c|input_cap", line)],
           "clock": [line for line in lines if line.startswith(".meas tran clk_high_s ")],
           "tail": [line for line in lines
                    if line.startswith((".option", ".param tmax", ".tran"))]}
    expected = {"chain": 8, "measures": 11, "clock": 1, "tail": 3}
    for key, count in expected.items():
        if len(out[key]) != count:
            raise SizingError(f"{BENCH.name}: {len(out[key])} {key} lines, expected {count}")
    if lines.count("run") != 1 or lines.count(".endc") != 1:
        raise SizingError(f"{BENCH.name}: the control block needs one run and one .endc line")
    out["control"] = [".control"] + lines[lines.index("run"):lines.index(".endc") + 1]
    return out


def renamed(line: str, tag: str) -> str:
    """A chain line for the sizing tagged tag: its own cell, nodes, instances and figures."""
    line = re.sub(r"\bn([1-4])\b", rf"{tag}_n\1", line)
    line = re.sub(r"^(XN|CN)([1-4]) ", rf"\1\2_{tag} ", line)
    return line.replace(CELL, f"{CELL}_{tag}")


def chain_deck(bench_text: str, tags: list[str], load: str = LOAD) -> str:
    """A copy of the sign-off deck with only a chain of four for each tag (the cell named
    nu_clkbuf_x8_TAG), every OUT loaded by load, and the same clock, measures, options and
    step."""
    part = sections(bench_text)
    text = part["head"] + part["clock"]
    for tag in tags:
        if not re.fullmatch(r"[a-z][a-z0-9]*", tag):
            raise SizingError(f"tag {tag!r} is not a plain name")
        for line in part["chain"]:
            line = renamed(line, tag)
            if line.startswith("CN"):
                line, n = re.subn(rf" {LOAD}$", f" {load}", line)
                if n != 1:
                    raise SizingError(f"no {LOAD} load on {line!r}")
            text.append(line)
        text += [renamed(line, tag) for line in part["measures"]]
    text += part["tail"] + part["control"] + [".end"]
    return "\n".join(text) + "\n"


def loaded(bench_text: str, load: str) -> str:
    """The sign-off deck with every 100 fF load, and the load's term in the energy, at load."""
    text, n = re.subn(rf"\b{LOAD}\b", load, bench_text)
    if n != 14:
        raise SizingError(f"{BENCH.name}: {n} loads of {LOAD}, expected 14")
    return text


def with_step(bench_text: str, step: str) -> str:
    text, n = re.subn(r"(?m)^\.param tmax=\S+$", f".param tmax={step}", bench_text)
    if n != 1:
        raise SizingError(f"{BENCH.name}: {n} '.param tmax' lines, expected 1")
    return text


def with_period(bench_text: str, period: str) -> str:
    if not re.fullmatch(r"\d+(\.\d+)?n", period):
        raise SizingError(f"period {period!r} is not a number of ns such as 4n")
    text, n = re.subn(r"(?m)^(\.param period=)\S+ ", rf"\g<1>{period} ", bench_text)
    if n != 1:
        raise SizingError(f"{BENCH.name}: {n} '.param period=' lines, expected 1")
    return text


def period_of(bench_text: str) -> str:
    found = re.findall(r"(?m)^\.param period=(\S+) ", bench_text)
    if len(found) != 1:
        raise SizingError(f"{BENCH.name}: {len(found)} '.param period=' lines, expected 1")
    return found[0]


# reading and choosing

def in_cycle(figures: dict[str, float], who: str) -> dict[str, float]:
    """figures, if every delay and high time of the chain is positive. A chain slower than
    the half period ends its first cycle inside the measured one, and a measure from t0 then
    takes that edge and reads negative."""
    for name in ("tpd_rise_s", "tpd_fall_s", "chain4_high_s"):
        if not figures[name] > 0:
            raise SizingError(f"{who}_{name} is {figures[name]:g}: the chain is slower than the "
                              "half period, so the measure took an edge of the first cycle")
    return figures


def read_chain(log: str, tags: list[str]) -> dict[str, dict[str, float]]:
    """tag -> the chain figures of that sizing; a missing, failed or garbled figure is an
    error, and so is a chain that in_cycle refuses."""
    found = spice.figures(log, [f"{CELL}_{tag}_{name}" for tag in tags for name in EDGES])
    return {tag: in_cycle({name: found[f"{CELL}_{tag}_{name}"] for name in EDGES},
                          f"{CELL}_{tag}") for tag in tags}


def read_full(log: str) -> dict[str, dict[str, float]]:
    """What a run of the whole sign-off deck prints: each cell's figures, each cell's anchor
    figures, the ratios and ngspice's analysis time. Strict, as read_chain."""
    names = ([f"{cell}_{name}" for cell in (CELL, KIT_CELL) for name in CELL_FIGURES]
             + [f"anchor_{cell}_{name}" for cell in (CELL, KIT_CELL) for name in ANCHOR]
             + [f"{CELL}_{name}" for name in RATIOS])
    found = spice.figures(log, names)
    out = {cell: in_cycle({name: found[f"{cell}_{name}"] for name in CELL_FIGURES}, cell)
           for cell in (CELL, KIT_CELL)}
    for cell in (CELL, KIT_CELL):
        out[f"anchor_{cell}"] = {name: found[f"anchor_{cell}_{name}"] for name in ANCHOR}
    out["ratios"] = {name: found[f"{CELL}_{name}"] for name in RATIOS}
    out["run"] = {"analysis_s": spice.analysis_s(log)}
    return out


def worst(values: dict[str, float]) -> tuple[str, float]:
    """The corner with the greatest figure; the first one wins a tie. A corner without a
    number is an error."""
    if not values:
        raise SizingError("no corner to pick from")
    for corner, value in values.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or math.isnan(value):
            raise SizingError(f"corner {corner} has no figure ({value!r})")
    corner = max(values, key=lambda c: values[c])
    return corner, values[corner]


def score(by_corner: dict[str, dict[str, float]], corners: list[str]) -> tuple[str, float]:
    """The greater of the delay and the slew mismatch at the worst of the corners."""
    missing = [c for c in corners if c not in by_corner]
    if missing:
        raise SizingError(f"no figures at {', '.join(missing)}")
    return worst({c: max(by_corner[c]["delay_mismatch_pct"], by_corner[c]["slew_mismatch_pct"])
                  for c in corners})


def choose(results: dict[str, dict[str, dict[str, float]]], corners: list[str]) -> str:
    """The sizing with the least score over the corners; the first wins a tie."""
    if not results:
        raise SizingError("no sizing to choose from")
    return min(results, key=lambda name: score(results[name], corners)[1])


def signed_pct(rise: float, fall: float) -> float:
    """Rise less fall over their mean, in percent: positive where the rise is the slower."""
    return 100 * (rise - fall) / (0.5 * (rise + fall))


# runs

def known_corners() -> dict[str, dict]:
    """Every corner of the limits file, then the studies' sf corner."""
    try:
        known = dict(spice.corners(sweep.LIMITS))
    except SpiceError as err:
        raise SizingError(str(err)) from err
    known[SF_NAME] = dict(sweep.SF)
    return known


def corners_of(names: list[str]) -> dict[str, dict]:
    known = known_corners()
    unknown = [name for name in names if name not in known]
    if unknown:
        raise SizingError(f"no corner {', '.join(unknown)} in {sweep.LIMITS.name} or the study")
    return {name: known[name] for name in names}


def run_sweep(sizings: dict, corners: list[str], kit, workers: int, per_run: int = 10) -> dict:
    """name -> corner -> chain figures of each sizing, drawn in fingers; per_run sizings share
    an ngspice run."""
    folder = TOP / "sweep"
    sweep.emptied(folder, TOP)
    tags = {f"s{k}": name for k, name in enumerate(sizings)}
    cells = folder / "cells.spice"
    cells.write_text("".join(schematic(sizings[name], f"{CELL}_{tag}")
                             for tag, name in tags.items()))
    bench = with_period(BENCH.read_text(), SLOW_PERIOD)
    groups = [list(tags)[k:k + per_run] for k in range(0, len(tags), per_run)]
    jobs = {}
    for corner_name, corner in corners_of(corners).items():
        for k, group in enumerate(groups):
            jobs[corner_name, k] = (folder / f"{corner_name}_{k}",
                                    spice.deck(chain_deck(bench, group), corner, kit, [cells]))
    logs = sweep.run_decks(jobs, kit, workers)
    out = {name: {} for name in sizings}
    for (corner_name, k), log in logs.items():
        if isinstance(log, Exception):
            raise log
        for tag, figures in read_chain(log, groups[k]).items():
            out[tags[tag]][corner_name] = figures
    return out


def run_full(netlists: dict[str, Path], corners: list[str], kit, workers: int,
             loads: list[str] = (LOAD,), step: str | None = None,
             period: str | None = None) -> dict:
    """(key, load) -> corner -> read_full of the sign-off deck on each netlist of
    nu_clkbuf_x8, beside the kit's stdcell netlist; step and period replace the deck's."""
    stdcells = kit.root / kitmod.STDCELL_SPICE
    for path in list(netlists.values()) + [stdcells]:
        if not path.is_file():
            raise SizingError(f"{path} is missing")
    bench = BENCH.read_text()
    jobs = {}
    for key, netlist in netlists.items():
        for load in loads:
            text = bench if load == LOAD else loaded(bench, load)
            text = text if step is None else with_step(text, step)
            text = text if period is None else with_period(text, period)
            folder = TOP / "full" / key / load
            sweep.emptied(folder, TOP)
            for corner_name, corner in corners_of(corners).items():
                jobs[key, load, corner_name] = (folder / corner_name,
                                                spice.deck(text, corner, kit, [netlist, stdcells]))
    logs = sweep.run_decks(jobs, kit, workers)
    out = {}
    for (key, load, corner_name), log in logs.items():
        if isinstance(log, Exception):
            raise log
        out.setdefault((key, load), {})[corner_name] = read_full(log)
    return out


def written(key: str, stages: list[tuple[float, float]], fingered: bool = True,
            fingers_of: dict[str, int] | None = None) -> Path:
    """The cell of one sizing written for the full runs."""
    path = TOP / "cells" / f"{key}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(schematic(stages, CELL, fingered, fingers_of))
    return path


def built(key: str, stages: list[tuple[float, float]], fingers_of: dict | None = None) -> Path:
    """The extracted netlist of the committed cell at these sizes, built in its own copy of
    the project."""
    text, intent = sized(SCHEMATIC.read_text(), INTENT.read_text(), stages, fingers_of)
    project = types.SimpleNamespace(cell=CELL, top=TOP, schematic=SCHEMATIC, intent=INTENT)
    return sweep.build(project, TOP / "build" / key, text, intent, sweep.sources_text(project))


def as_built(key: str, stages: list[tuple[float, float]],
             fingers_of: dict | None = None) -> tuple[Path, bool]:
    """The netlist that built() last made for key, without building, and whether the sources
    it was built from are the current ones."""
    folder = TOP / "build" / key
    netlist = folder / "build" / "extracted" / f"{CELL}.spice"
    stamp = folder / "inputs.sha256"
    if not netlist.is_file() or not stamp.is_file():
        raise SizingError(f"{folder} holds no finished build: run --extracted without --as-built")
    text, intent = sized(SCHEMATIC.read_text(), INTENT.read_text(), stages, fingers_of)
    project = types.SimpleNamespace(cell=CELL, top=TOP, schematic=SCHEMATIC, intent=INTENT)
    current = sweep.digest(text, intent, sweep.sources_text(project))
    return netlist, stamp.read_text().strip() == current


# period check

# 0.05 ps on a time, 0.05 points on a percentage
PERIOD_TOLERANCE = {"_s": 0.05e-12, "_ps": 0.05, "_pct": 0.05}


def flat(result: dict) -> dict[str, float]:
    """Every figure of a read_full result under the name the deck prints it by."""
    out = {}
    for group, figures in result.items():
        if group != "run":
            prefix = CELL if group == "ratios" else group
            out.update({f"{prefix}_{name}": value for name, value in figures.items()})
    return out


def tolerance(name: str) -> float | None:
    """How far a figure may move with the clock period. High times and the DCD in percent of
    the period scale with it, and energy, capacitance, leakage and the ratios are not held."""
    if name.endswith(("high_s", "dcd_chain4_pct")):
        return None
    return next((limit for end, limit in PERIOD_TOLERANCE.items() if name.endswith(end)), None)


def largest_moves(reference: dict[str, dict[str, float]],
                  other: dict[str, dict[str, float]]) -> list[dict]:
    """For each figure, the corner where it moves most from reference to other (corner ->
    flat figures), the first corner winning a tie. A corner or a figure that either side
    lacks is an error."""
    if not reference:
        raise SizingError("no corner to compare")
    if set(reference) != set(other):
        raise SizingError(f"corners {', '.join(reference)} against {', '.join(other)}")
    names = list(next(iter(reference.values())))
    for corner in reference:
        for side in (reference, other):
            if set(side[corner]) != set(names):
                raise SizingError(f"{corner}: the two runs print different figures")
            bad = [name for name, value in side[corner].items() if not math.isfinite(value)]
            if bad:
                raise SizingError(f"{corner}: {', '.join(bad)} is not a number")
    rows = []
    for name in names:
        best = None
        for corner in reference:
            move = other[corner][name] - reference[corner][name]
            if best is None or abs(move) > abs(best["move"]):
                best = {"figure": name, "corner": corner, "reference": reference[corner][name],
                        "other": other[corner][name], "move": move}
        limit = tolerance(name)
        best["tolerance"] = limit
        best["over"] = limit is not None and abs(best["move"]) > limit
        rows.append(best)
    return rows


# tables

def ps(value: float) -> str:
    return f"{value * 1e12:.1f}"


def short(corner: str, vddl: bool = False) -> str:
    """tt 25 C 1.20 V for tt_025C_1v20_vddl0v25, with ', VDDL 0.25 V' if vddl."""
    m = re.fullmatch(r"([a-z]{2})_(m?)(\d+)C_(\d)v(\d+)_vddl(\d)v(\d+)", corner)
    if m is None:
        return corner
    process, minus, temp, volts, hundredths, vddl_volts, vddl_hundredths = m.groups()
    return (f"{process} {'-' if minus else ''}{int(temp)} C {volts}.{hundredths} V"
            + (f", VDDL {vddl_volts}.{vddl_hundredths} V" if vddl else ""))


SWEEP_HEAD = ["sizing", "widths, stage by stage, N / P (um)", "corner", "rise / fall delay (ps)",
              "rise / fall slew (ps)", "delay mismatch (%)", "slew mismatch (%)",
              "DCD, chain of four (ps)", "worst (%)"]


def sweep_table(sizings: dict, results: dict, corners: list[str]) -> str:
    """A row per sizing and corner; mismatches signed, positive where the rise is slower."""
    body = []
    for name, stages in sizings.items():
        at, value = score(results[name], corners)
        for i, corner in enumerate(corners):
            f = results[name][corner]
            body.append([name if i == 0 else "", widths_text(stages) if i == 0 else "",
                         short(corner),
                         f"{ps(f['tpd_rise_s'])} / {ps(f['tpd_fall_s'])}",
                         f"{ps(f['slew_rise_s'])} / {ps(f['slew_fall_s'])}",
                         f"{signed_pct(f['tpd_rise_s'], f['tpd_fall_s']):+.2f}",
                         f"{signed_pct(f['slew_rise_s'], f['slew_fall_s']):+.2f}",
                         f"{f['dcd_chain4_ps']:.1f}",
                         f"{value:.2f} ({short(at)})" if i == 0 else ""])
    return markdown(SWEEP_HEAD, body)


EDGE_HEAD = ["corner", "rise / fall delay (ps)", "rise / fall slew (ps)", "delay mismatch (%)",
             "slew mismatch (%)", "IN slew rise / fall (ps)",
             "DCD, chain of four (ps, % of {period})",
             "sg13g2_buf_8 delay / slew mismatch (%), DCD (ps)",
             "ours over the kit's, delay / slew"]


def edge_rows(results: dict) -> list[list[str]]:
    body = []
    for corner, r in results.items():
        f, k = r[CELL], r[KIT_CELL]
        body.append([short(corner, vddl=True), f"{ps(f['tpd_rise_s'])} / {ps(f['tpd_fall_s'])}",
                     f"{ps(f['slew_rise_s'])} / {ps(f['slew_fall_s'])}",
                     f"{signed_pct(f['tpd_rise_s'], f['tpd_fall_s']):+.2f}",
                     f"{signed_pct(f['slew_rise_s'], f['slew_fall_s']):+.2f}",
                     f"{ps(f['in_slew_rise_s'])} / {ps(f['in_slew_fall_s'])}",
                     f"{f['dcd_chain4_ps']:.1f}, {f['dcd_chain4_pct']:.3f}",
                     f"{signed_pct(k['tpd_rise_s'], k['tpd_fall_s']):+.2f} / "
                     f"{signed_pct(k['slew_rise_s'], k['slew_fall_s']):+.2f}, "
                     f"{k['dcd_chain4_ps']:.1f}",
                     f"{r['ratios']['delay_mismatch_over_kit']:.2f} / "
                     f"{r['ratios']['slew_mismatch_over_kit']:.2f}"])
    return body


OTHER_HEAD = ["corner", "anchor rise / fall delay (ps)", "anchor delay / slew mismatch (%)",
              "sg13g2_buf_8 anchor rise / fall delay, rise / fall slew (ps)",
              "energy per transition, ours / kit (fJ)",
              "input capacitance, ours / kit (fF)", "leakage IN low / high, ours (nW)",
              "leakage IN low / high, kit (nW)", "ngspice analysis (s)"]


def other_rows(results: dict) -> list[list[str]]:
    body = []
    for corner, r in results.items():
        a, ak = r[f"anchor_{CELL}"], r[f"anchor_{KIT_CELL}"]
        f, k = r[CELL], r[KIT_CELL]
        body.append([short(corner, vddl=True), f"{ps(a['tpd_rise_s'])} / {ps(a['tpd_fall_s'])}",
                     f"{signed_pct(a['tpd_rise_s'], a['tpd_fall_s']):+.2f} / "
                     f"{signed_pct(a['slew_rise_s'], a['slew_fall_s']):+.2f}",
                     f"{ps(ak['tpd_rise_s'])} / {ps(ak['tpd_fall_s'])}, "
                     f"{ps(ak['slew_rise_s'])} / {ps(ak['slew_fall_s'])}",
                     f"{a['energy_per_transition_fj']:.1f} / {ak['energy_per_transition_fj']:.1f}",
                     f"{f['input_cap_ff']:.2f} / {k['input_cap_ff']:.2f}",
                     f"{f['leakage_in_low_nw']:.3g} / {f['leakage_in_high_nw']:.3g}",
                     f"{k['leakage_in_low_nw']:.3g} / {k['leakage_in_high_nw']:.3g}",
                     f"{r['run']['analysis_s']:.1f}"])
    return body


def period_text(period: str) -> str:
    """2 ns for 2n."""
    return f"{period[:-1]} ns"


def full_tables(results: dict) -> str:
    head = [h.format(period=period_text(period_of(BENCH.read_text()))) for h in EDGE_HEAD]
    return (markdown(head, edge_rows(results)) + "\n\n"
            + markdown(OTHER_HEAD, other_rows(results)))


LOAD_HEAD = ["load", "corner", "rise / fall delay (ps)", "rise / fall slew (ps)",
             "delay mismatch (%)", "slew mismatch (%)", "IN slew rise / fall (ps)",
             "DCD, chain of four (ps)", "ours over the kit's, delay / slew"]


def load_table(by_load: dict[str, dict]) -> str:
    body = []
    for load, results in by_load.items():
        for i, (corner, r) in enumerate(results.items()):
            f = r[CELL]
            body.append([f"{load}F" if i == 0 else "", short(corner),
                         f"{ps(f['tpd_rise_s'])} / {ps(f['tpd_fall_s'])}",
                         f"{ps(f['slew_rise_s'])} / {ps(f['slew_fall_s'])}",
                         f"{signed_pct(f['tpd_rise_s'], f['tpd_fall_s']):+.2f}",
                         f"{signed_pct(f['slew_rise_s'], f['slew_fall_s']):+.2f}",
                         f"{ps(f['in_slew_rise_s'])} / {ps(f['in_slew_fall_s'])}",
                         f"{f['dcd_chain4_ps']:.1f}",
                         f"{r['ratios']['delay_mismatch_over_kit']:.2f} / "
                         f"{r['ratios']['slew_mismatch_over_kit']:.2f}"])
    return markdown(LOAD_HEAD, body)


FAULT_HEAD = ["corner", "clean: rise / fall delay (ps)", "clean: delay mismatch (%)",
              "halved: rise / fall delay (ps)", "halved: delay mismatch (%)", "moved by (points)",
              "halved: slew mismatch (%)"]


def fault_table(clean: dict, fault: dict) -> str:
    body = []
    for corner in clean:
        c, h = clean[corner][CELL], fault[corner][CELL]
        body.append([short(corner, vddl=True), f"{ps(c['tpd_rise_s'])} / {ps(c['tpd_fall_s'])}",
                     f"{c['delay_mismatch_pct']:.2f}",
                     f"{ps(h['tpd_rise_s'])} / {ps(h['tpd_fall_s'])}",
                     f"{h['delay_mismatch_pct']:.2f}",
                     f"{h['delay_mismatch_pct'] - c['delay_mismatch_pct']:+.2f}",
                     f"{h['slew_mismatch_pct']:.2f}"])
    return markdown(FAULT_HEAD, body)


STEP_HEAD = ["figure", "1 ps step", "0.25 ps step", "difference"]


def step_table(coarse: dict, fine: dict) -> str:
    body = []
    for name in ["tpd_rise_s", "tpd_fall_s", "slew_rise_s", "slew_fall_s", "delay_mismatch_pct",
                 "slew_mismatch_pct", "dcd_chain4_ps"]:
        a, b = coarse[CELL][name], fine[CELL][name]
        scale, unit = (1e12, " ps") if name.endswith("_s") else (1, "")
        body.append([f"{CELL}_{name}", f"{a * scale:.3f}{unit}", f"{b * scale:.3f}{unit}",
                     f"{(a - b) * scale:+.3f}{unit}"])
    for name in ["energy_per_transition_fj"]:
        a, b = coarse[f"anchor_{CELL}"][name], fine[f"anchor_{CELL}"][name]
        body.append([f"anchor_{CELL}_{name}", f"{a:.3f}", f"{b:.3f}", f"{a - b:+.3f}"])
    body.append(["ngspice analysis (s)", f"{coarse['run']['analysis_s']:.1f}",
                 f"{fine['run']['analysis_s']:.1f}", ""])
    return markdown(STEP_HEAD, body)


MOVE_HEAD = ["figure", "corner of the largest move", "at {reference}", "at {other}", "move",
             "tolerance"]


def move_value(name: str, value: float) -> str:
    return f"{value * 1e12:.4f} ps" if name.endswith("_s") else f"{value:.6g}"


def move_table(rows: list[dict], reference: str, other: str) -> str:
    head = [h.format(reference=reference, other=other) for h in MOVE_HEAD]
    body = []
    for row in rows:
        name, limit = row["figure"], row["tolerance"]
        body.append([name, short(row["corner"]), move_value(name, row["reference"]),
                     move_value(name, row["other"]),
                     (f"{row['move'] * 1e12:+.2g} ps" if name.endswith("_s")
                      else f"{row['move']:+.2g}"),
                     "" if limit is None else
                     ("0.05 ps" if name.endswith(("_s", "_ps")) else "0.05 points")
                     + (", OVER" if row["over"] else "")])
    return markdown(head, body)


TIME_HEAD = ["corner", "ngspice analysis at {reference} (s)", "at {other} (s)"]


def time_table(reference: dict, other: dict, reference_name: str, other_name: str) -> str:
    head = [h.format(reference=reference_name, other=other_name) for h in TIME_HEAD]
    return markdown(head, [[short(corner), f"{reference[corner]['run']['analysis_s']:.1f}",
                            f"{other[corner]['run']['analysis_s']:.1f}"] for corner in reference])


# command line

def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--chosen", action="store_true",
                    help="the chosen sizing through the whole sign-off deck: drawn in fingers and "
                    "as committed, 20 and 500 fF, and the fault, at tt, ss -40 C, ss 125 C and sf")
    ap.add_argument("--extracted", action="store_true",
                    help="the chosen sizing and the fault laid out and extracted, through the "
                    "sign-off deck at every corner")
    ap.add_argument("--as-built", action="store_true",
                    help="with --extracted: the netlists of its last build, without building")
    ap.add_argument("--step", metavar="CORNER",
                    help="the extracted cell at a 1 ps and a 0.25 ps maximum step at one corner")
    ap.add_argument("--period", metavar="PERIOD",
                    help="the extracted cell through the sign-off deck as it stands and at "
                    "another clock period (such as 4n), at tt, ss -40 C, ss 125 C and sf")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time, 1 or 2")
    args = ap.parse_args(argv)
    command = f"{COMMAND} {' '.join(argv)}".rstrip()

    try:
        if args.jobs not in (1, 2):
            raise SizingError("--jobs must be 1 or 2")
        if args.as_built and not args.extracted:
            raise SizingError("--as-built goes with --extracted")
        kit = kitmod.load()
        print(f"command: {command}")
        if args.chosen:
            chosen(kit, args.jobs)
        elif args.extracted:
            extracted(kit, args.jobs, args.as_built)
        elif args.step:
            step(kit, args.step, args.jobs)
        elif args.period:
            return periods(kit, args.period, args.jobs)
        else:
            return swept(kit, args.jobs)
    except (SizingError, SpiceError, KitError) as err:
        print(f"clkbuf_sizing: {err}", file=sys.stderr)
        return 1
    return 0


def swept(kit, workers: int) -> int:
    results = run_sweep(SIZINGS, SIZING_CORNERS, kit, workers)
    choice = choose(results, SIZING_CORNERS)
    print(f"schematics drawn in fingers, chains of four in copies of {BENCH.relative_to(REPO)} "
          f"at a {period_text(SLOW_PERIOD)} period, {LOAD}F on every OUT; figures of the third "
          "buffer; mismatch signed, positive where the rise is the slower; worst: the greater of "
          "the two mismatches at the worst corner")
    print()
    print(sweep_table(SIZINGS, results, SIZING_CORNERS))
    print()
    at, value = score(results[choice], SIZING_CORNERS)
    print(f"chosen: {choice}, {widths_text(SIZINGS[choice])}; worst {value:.2f} % at {short(at)}")
    if choice != CHOSEN_NAME:
        print(f"clkbuf_sizing: the sweep chose {choice}, but CHOSEN_NAME is {CHOSEN_NAME}",
              file=sys.stderr)
        return 1
    return 0


def chosen(kit, workers: int) -> None:
    netlists = {"fingers": written("fingers", CHOSEN),
                "committed": written("committed", CHOSEN, fingered=False),
                "halved": written("halved", halved(CHOSEN), fingers_of=halved_fingers(CHOSEN))}
    main_runs = run_full({k: netlists[k] for k in ("fingers", "committed", "halved")},
                         CHECK_CORNERS, kit, workers)
    load_runs = run_full({"fingers": netlists["fingers"]}, CHECK_CORNERS, kit, workers, LOADS,
                         period=SLOW_PERIOD)
    print(f"{CHOSEN_NAME}: {widths_text(CHOSEN)} um; whole sign-off deck, kit cells from the "
          "kit's stdcell SPICE netlist")
    for key, what in (("fingers", "drawn in fingers"), ("committed", "as committed, one device "
                                                        "of the whole width each")):
        print(f"\n{what}, {LOAD}F\n")
        print(full_tables(main_runs[key, LOAD]))
    print(f"\ndrawn in fingers, at the ends of the load range, at a {period_text(SLOW_PERIOD)} "
          "period\n")
    print(load_table({load: load_runs["fingers", load] for load in LOADS}))
    print(f"\nfault clkbuf_x8_pmos_halved, drawn in fingers: XMP2 "
          f"{width_text(CHOSEN[-1][1] / 2)} um in {fold(CHOSEN[-1][1])[0]} fingers\n")
    print(fault_table(main_runs["fingers", LOAD], main_runs["halved", LOAD]))


def extracted(kit, workers: int, reuse: bool = False) -> None:
    if reuse:
        found = {"chosen": as_built("chosen", CHOSEN),
                 "halved": as_built("halved", halved(CHOSEN), halved_fingers(CHOSEN))}
        netlists = {key: path for key, (path, _) in found.items()}
        how = "as last built, not rebuilt (" + ", ".join(
            f"{key} from {'the current' if current else 'older'} sources"
            for key, (_, current) in found.items()) + ")"
    else:
        netlists = {"chosen": built("chosen", CHOSEN),
                    "halved": built("halved", halved(CHOSEN), halved_fingers(CHOSEN))}
        how = "laid out and extracted"
    same = EXTRACTED.is_file() and EXTRACTED.read_text() == netlists["chosen"].read_text()
    runs = run_full(netlists, list(known_corners()), kit, workers)
    print(f"{CHOSEN_NAME}: {widths_text(CHOSEN)} um, {how} in a copy of the project; "
          f"{EXTRACTED.relative_to(REPO)} is "
          + ("the same netlist" if same else "NOT the same netlist") + "; kit cells from the "
          "kit's stdcell SPICE netlist")
    print()
    print(full_tables(runs["chosen", LOAD]))
    print("\nfault clkbuf_x8_pmos_halved, laid out and extracted\n")
    print(fault_table(runs["chosen", LOAD], runs["halved", LOAD]))


def step(kit, corner: str, workers: int) -> None:
    if not EXTRACTED.is_file():
        raise SizingError(f"{EXTRACTED} is missing")
    coarse = run_full({"step_1p": EXTRACTED}, [corner], kit, workers)["step_1p", LOAD][corner]
    fine = run_full({"step_0p25": EXTRACTED}, [corner], kit, workers, step="0.25p")[
        "step_0p25", LOAD][corner]
    print(f"{EXTRACTED.relative_to(REPO)} at {corner}, the sign-off deck and the same with "
          ".param tmax=0.25p")
    print()
    print(step_table(coarse, fine))


def periods(kit, period: str, workers: int) -> int:
    if not EXTRACTED.is_file():
        raise SizingError(f"{EXTRACTED} is missing")
    deck_period = period_of(BENCH.read_text())
    if period == deck_period:
        raise SizingError(f"the deck's period is already {period}")
    reference = run_full({"period_" + period: EXTRACTED}, CHECK_CORNERS, kit, workers,
                         period=period)["period_" + period, LOAD]
    current = run_full({"period_" + deck_period: EXTRACTED}, CHECK_CORNERS, kit, workers)[
        "period_" + deck_period, LOAD]
    rows = largest_moves({c: flat(r) for c, r in reference.items()},
                         {c: flat(r) for c, r in current.items()})
    rows.sort(key=lambda row: (row["tolerance"] is None,
                               -abs(row["move"]) / (row["tolerance"] or 1)))
    print(f"{EXTRACTED.relative_to(REPO)} through {BENCH.relative_to(REPO)} at its period "
          f"{deck_period} and at {period}, kit cells from the kit's stdcell SPICE netlist; "
          f"move: at {deck_period} less at {period}; held figures first, by move over tolerance")
    print()
    print(move_table(rows, period, deck_period))
    print()
    print(time_table(reference, current, period, deck_period))
    over = [row["figure"] for row in rows if row["over"]]
    print()
    if over:
        print(f"over the tolerance: {', '.join(over)}")
        return 1
    print("every held figure within its tolerance")
    return 0


if __name__ == "__main__":
    sys.exit(main())
