"""Datasheet of a characterised cell, from its views, its characterisation and its own bench runs.

    python -m nushift.datasheet CELL [--plots] [-j JOBS] [--out DIR]

writes DIR/CELL.md (default build/datasheets), and with --plots the PNG plots beside it.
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
import tomllib
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from nushift import circuit
from nushift import kit as kitmod
from nushift import lef as lefmod
from nushift import spice
from nushift import template as templatemod
from nushift.liberty import SPECIFY_CORNER, SPECIFY_POINT
from nushift.spice import SpiceError

COMMAND = "python -m nushift.datasheet"
CONFIG = Path("signoff/nushift.toml")
LIMITS = Path("signoff/nushift.limits.toml")
ADDED = Path("signoff/nushift.added.limits.toml")
OUT_FOLDER = Path("build/datasheets")
EDGE_BENCH = Path("benches/edges.sp")
ENERGY_BENCH = Path("benches/energy.sp")
STATIC_BENCH = Path("benches/static.sp")
FO4_BENCH = Path("benches/fo4.sp")
CLKBUF_BENCH = Path("benches/clkbuf_edges.sp")
# The FO4 bench's inverter is the kit's SPICE netlist here; signoff extracts it from the kit's
# layout instead.
STDCELL_KEY = kitmod.STDCELL_SPICE
# The kit buffer's area, read where it lies in the kit
STDCELL_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"

# The energy bench's swing rows: OUT must pass 90 % of VDDH and 10 % of VDDH in each half
# period, or the cell does not follow 1 MHz and its energy figure means nothing.
SWING_MIN_PCT = 90.0

ENERGY_FIGURES = ["energy_per_cycle_fj", "swing_high_pct", "swing_low_pct"]
STATIC_FIGURES = ["static_power_in_low_nw", "static_power_in_high_nw"]
EDGE_FIGURES = ["tpd_rise_s", "tpd_fall_s"]
EDGE_TABLE_FIGURES = ["tpd_rise_s", "tpd_fall_s", "slew_rise_s", "slew_fall_s",
                      "delay_mismatch_pct", "slew_mismatch_pct"]
FO4_STAGE_FIGURES = ["fo4_rise_s", "fo4_fall_s", "fo4_s"]
FO4_FIGURES = ["rise_s", "fall_s", "delay_over_fo4"]

# Clock-buffer bench, printed with the cell's name in front; the anchor figures have anchor_
# before that, the ratios are the buffer's only.
CHAIN_FIGURES = EDGE_TABLE_FIGURES + ["dcd_chain4_ps", "dcd_chain4_pct"]
RATIO_FIGURES = ["delay_mismatch_over_kit", "slew_mismatch_over_kit"]
ANCHOR_FIGURES = EDGE_TABLE_FIGURES + ["energy_per_transition_fj"]
HELD_FIGURES = ["leakage_in_low_nw", "leakage_in_high_nw", "input_cap_ff"]
# input and output of a kit cell
KIT_IN, KIT_OUT = "A", "X"

# Keys of the [[bench]] and [[spec]] tables, as signoff reads them
BENCH_KEYS = {"name", "deck", "as_printed", "cell", "command", "may_fail", "minutes",
              "no_corners", "post"}
SPEC_KEYS = {"name", "figure", "min", "max", "unit", "about", "cell", "stretch", "at",
             "corners", "reason", "samples", "statistic", "out_of_reach"}
# A row with one of these judges its figure under conditions the datasheet does not run.
SPEC_ELSEWHERE = ("at", "samples", "statistic")

# VDDL sweep of the plots
PLOT_CORNERS = ("tt_025C_1v20_vddl0v25", "ss_m40C_1v08_vddl0v25")
SWEEP_VDDL = tuple(round(0.25 + 0.05 * i, 2) for i in range(6))

CORNER_KEYS = ("process", "temp", "vdd", "vddl", "edge_s", "slews_s", "loads_f",
               "delay_rise_s", "delay_fall_s", "slew_rise_s", "slew_fall_s",
               "input_cap_rise_f", "input_cap_fall_f", "leakage_low_w", "leakage_high_w",
               "min_pulse_high_s", "min_pulse_low_s", "pulse_slew_s", "pulse_load_f")
TABLE_KEYS = ("delay_rise_s", "delay_fall_s", "slew_rise_s", "slew_fall_s")


class DatasheetError(Exception):
    pass


@dataclass(frozen=True)
class Limit:
    """One [[spec]] row's bound on a figure."""
    row: str
    low: float | None
    high: float | None
    unit: str
    corners: tuple[str, ...]
    stretch: bool
    # keys of SPEC_ELSEWHERE the row has
    elsewhere: tuple[str, ...] = ()


@dataclass(frozen=True)
class Limits:
    path: Path
    # deck path, as the configuration writes it -> [[bench]] name
    benches: dict
    # figure (BENCH.NAME or CELL.area_um2) -> its rows
    rows: dict

    def of(self, figure: str) -> list[Limit]:
        return self.rows.get(figure, [])

    def of_bench(self, deck: Path, name: str) -> list[Limit]:
        bench = self.benches.get(str(deck))
        return [] if bench is None else self.of(f"{bench}.{name}")


def _toml(path: Path) -> dict:
    try:
        return tomllib.loads(path.read_text())
    except OSError as err:
        raise DatasheetError(f"{path}: {err.strerror}") from None
    except tomllib.TOMLDecodeError as err:
        raise DatasheetError(f"{path}: not TOML: {err}") from None


def read_limits(path: Path, root: Path | None = None) -> Limits:
    """The [[bench]] and [[spec]] tables of a sign-off configuration and of the files it
    includes (paths from root, by default the configuration's project root)."""
    root = path.parent.parent if root is None else root
    top = _toml(path)
    include = top.get("include", [])
    if isinstance(include, str):
        include = [include]
    if not isinstance(include, list) or not all(isinstance(i, str) for i in include):
        raise DatasheetError(f"{path}: include is not a path or a list of paths")
    files = [(path, top)] + [(root / name, _toml(root / name)) for name in include]

    benches = {}
    for path, data in files:
        benches.update(_benches(data, path))
    rows: dict[str, list[Limit]] = {}
    for path, data in files:
        for figure, limits in _spec_rows(data, path).items():
            rows.setdefault(figure, []).extend(limits)
    return Limits(files[0][0], benches, rows)


def _benches(data: dict, path: Path) -> dict[str, str]:
    benches = {}
    for n, entry in enumerate(_tables(data, "bench", path), 1):
        where = f"{path}: [[bench]] {entry.get('name', n)}"
        unknown = sorted(set(entry) - BENCH_KEYS)
        if unknown:
            raise DatasheetError(f"{where}: unknown key {unknown[0]}")
        if not isinstance(entry.get("name"), str):
            raise DatasheetError(f"{where}: no name")
        if "deck" in entry:
            if not isinstance(entry["deck"], str):
                raise DatasheetError(f"{where}: deck is not a path")
            benches[entry["deck"]] = entry["name"]
    return benches


def _spec_rows(data: dict, path: Path) -> dict[str, list[Limit]]:
    rows: dict[str, list[Limit]] = {}
    for n, entry in enumerate(_tables(data, "spec", path), 1):
        where = f"{path}: [[spec]] {entry.get('name', n)}"
        unknown = sorted(set(entry) - SPEC_KEYS)
        if unknown:
            raise DatasheetError(f"{where}: unknown key {unknown[0]}")
        for key in ("name", "figure"):
            if not isinstance(entry.get(key), str):
                raise DatasheetError(f"{where}: no {key}")
        bounds = {}
        for key in ("min", "max"):
            if key in entry:
                value = entry[key]
                if isinstance(value, bool) or not isinstance(value, (int, float)):
                    raise DatasheetError(f"{where}: {key} is not a number: {value!r}")
                bounds[key] = float(value)
        if not bounds:
            raise DatasheetError(f"{where}: neither min nor max")
        corners = entry.get("corners", [])
        if not isinstance(corners, list) or not all(isinstance(c, str) for c in corners):
            raise DatasheetError(f"{where}: corners is not a list of names")
        unit = entry.get("unit", "")
        if not isinstance(unit, str):
            raise DatasheetError(f"{where}: unit is not text: {unit!r}")
        rows.setdefault(entry["figure"], []).append(Limit(
            entry["name"], bounds.get("min"), bounds.get("max"), unit, tuple(corners),
            entry.get("stretch") is True, tuple(k for k in SPEC_ELSEWHERE if k in entry)))
    return rows


def _tables(data: dict, key: str, path: Path) -> list[dict]:
    entries = data.get(key, [])
    if not isinstance(entries, list) or not all(isinstance(e, dict) for e in entries):
        raise DatasheetError(f"{path}: {key} is not an array of tables")
    return entries


@dataclass(frozen=True)
class Drive:
    """How a bench drives IN and loads OUT."""
    edge_s: float   # IN's ramp from 0 to VDDL and back, 0 to 100 %
    load_f: float   # from OUT to ground


SPICE_POWERS = {"meg": 6, "t": 12, "g": 9, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15,
                "a": -18}


def spice_number(text: str) -> float:
    """A SPICE number with its scale letter, such as 10n or 5f."""
    m = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                     text.strip().lower())
    if m is None:
        raise DatasheetError(f"not a SPICE number: {text!r}")
    return float(Decimal(m[1]).scaleb(SPICE_POWERS.get(m[2], 0)))


def deck_statements(path: Path) -> list[tuple[int, str]]:
    """(line number, line in lower case) of each statement of a deck after its title line,
    leaving out blank lines, comments and the .control block."""
    out, in_control = [], False
    for lineno, raw in enumerate(_read(path).splitlines()[1:], 2):
        lower = raw.strip().lower()
        if lower.startswith(".control"):
            in_control = True
        elif lower.startswith(".endc"):
            in_control = False
        if not (in_control or not lower or lower.startswith("*")):
            out.append((lineno, lower))
    return out


def deck_value(path: Path, params: dict[str, str], lineno: int, text: str) -> float:
    """A number of a deck line: a SPICE number, or a lone {name} of a .param."""
    m = re.fullmatch(r"\{(\w+)\}", text)
    if m:
        if m[1] not in params:
            raise DatasheetError(f"{path}:{lineno}: no .param {m[1]}")
        text = params[m[1]]
    try:
        return spice_number(text)
    except DatasheetError as err:
        raise DatasheetError(f"{path}:{lineno}: {err}") from None


def _params(lower: str, params: dict[str, str]) -> None:
    for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", lower[6:]):
        params[name] = value


def bench_drive(path: Path, cell: str) -> Drive:
    """How the deck drives the cell's one instance: the rise and fall of the PULSE source on
    the instance's IN net, each a number or a lone .param, and the one capacitor from its OUT
    net to ground. The instance's first two nodes are IN and OUT."""
    params: dict[str, str] = {}
    pulses, loads, instances = [], [], []
    for raw in _read(path).splitlines()[1:]:
        words = raw.split()
        if raw[:1].lower() == "x" and len(words) > 3 and words[-1] == cell:
            instances.append(words)
    if len(instances) != 1:
        raise DatasheetError(f"{path}: {len(instances)} instances of {cell}, expected one")
    in_net, out_net = instances[0][1].lower(), instances[0][2].lower()
    for lineno, lower in deck_statements(path):
        words = lower.split()
        if lower.startswith(".param"):
            _params(lower, params)
        elif lower[0] == "v" and len(words) > 2 and words[1] == in_net:
            m = re.search(r"pulse\s*\(([^)]*)\)", lower)
            if m is None:
                raise DatasheetError(f"{path}:{lineno}: the source on IN is not a PULSE")
            pulses.append((lineno, m[1].split()))
        elif lower[0] == "c" and len(words) == 4 and {words[1], words[2]} == {out_net, "0"}:
            loads.append((lineno, words[3]))
    if len(pulses) != 1 or len(loads) != 1:
        raise DatasheetError(f"{path}: {len(pulses)} PULSE sources on {cell}'s IN and "
                             f"{len(loads)} capacitors from its OUT to ground, expected one "
                             "of each")

    def value(lineno: int, text: str) -> float:
        return deck_value(path, params, lineno, text)

    lineno, args = pulses[0]
    if len(args) < 5:
        raise DatasheetError(f"{path}:{lineno}: the PULSE on IN has no rise and fall time")
    rise, fall = value(lineno, args[3]), value(lineno, args[4])
    if rise != fall:
        raise DatasheetError(f"{path}:{lineno}: IN rises in {rise:g} s and falls in {fall:g} s")
    load = value(loads[0][0], loads[0][1])
    if not (rise > 0 and load > 0):
        raise DatasheetError(f"{path}: IN's edge {rise:g} s or OUT's load {load:g} F is not "
                             "positive")
    return Drive(rise, load)


@dataclass(frozen=True)
class StudyRow:
    """One row of Table I of "Level Converters for Ultra Low Power IoT Applications", its
    figures written as the study prints them (2.0 um keeps its zero)."""
    circuit: str
    conditions: str
    transistors: int
    total_width_um: str
    input_cap_ff: str
    static_power_uw: str
    energy_fj: str
    delay_ns: str


@dataclass(frozen=True)
class Sheet:
    description: str
    # device -> (stage, role); every device of the schematic needs one
    roles: dict
    study: StudyRow
    # the corner whose figures stand beside the study's row
    study_corner: str
    # how the cell's core stands to the study's circuit
    core_note: str
    # where the rows fail between the two VDDL of the corners, ending the Supplies section's
    # sentence "Between the two its figures are not bounded by those at the ends:"
    between_ends: str
    # what a user of the timing tables must know beyond them, if anything
    timing_note: str = ""


@dataclass(frozen=True)
class BufferSheet:
    """A VDDH cell beside the kit's cell of the same function, on the clock-buffer bench."""
    description: str
    roles: dict
    kit_cell: str
    timing_note: str = ""


# The VDDL input inverter, the pull-downs and the x1 stage are the same in both converters.
INPUT_ROLES = {
    "XMPI": ("core", "input inverter pull-up, on VDDL"),
    "XMNI": ("core", "input inverter pull-down, IN to inb"),
    "XMN1": ("core", "pull-down of x, gate IN"),
    "XMN2": ("core", "pull-down of y, gate inb"),
}
OUTPUT_ROLES = {
    "XMN4": ("output stage", "x1 output inverter yb to OUT, pull-down"),
    "XMP4": ("output stage", "x1 output inverter yb to OUT, pull-up"),
}

SHEETS = {
    "nu_lc_tcm": Sheet(
        description="Current-mirror level converter (TCM) from the VDDL domain to VDDH, "
                    "non-inverting, with an x1 VDDH output stage.",
        roles={
            **INPUT_ROLES,
            "XMP1": ("core", "mirror diode on x"),
            "XMP2": ("core", "mirror output, x to y"),
            "XMN3": ("output stage", "VDDH inverter y to yb, pull-down"),
            "XMP3": ("output stage", "VDDH inverter y to yb, pull-up"),
            **OUTPUT_ROLES,
        },
        study=StudyRow("TCM", "VDDL 250 mV, VDDH 1.0 V, 1 MHz, 45 nm", 6, "1.2", "0.27",
                       "0.21", "111", "15.1"),
        study_corner="tt_025C_1v20_vddl0v25",
        core_note="The cell's core is the study's circuit and its output stage is added.",
        between_ends="at ss, -40 C the delay and the slew mismatch fail their rows from "
                     "0.30 to 0.45 V, and OUT does not follow 1 MHz at 0.30 and 0.35 V; at tt "
                     "and at ss, 125 C the energy per cycle and the static power with IN high "
                     "fail their rows from 0.40 V.",
    ),
    "nu_lc_pccm4": Sheet(
        description="Current-mirror level converter with four cascode current limiters "
                    "(PCCM4) from the VDDL domain to VDDH, non-inverting, with an x1 VDDH "
                    "output stage. The two five-high PMOS stacks limit the current that the "
                    "TCM's mirror draws with IN high, for less static power at 0.5 V and a "
                    "slower edge.",
        roles={
            **INPUT_ROLES,
            "XMPA1": ("core", "reference stack, diode from VDDH to a1"),
            "XMPA2": ("core", "reference stack, cascode a1 to a2, gate x"),
            "XMPA3": ("core", "reference stack, cascode a2 to a3, gate x"),
            "XMPA4": ("core", "reference stack, cascode a3 to a4, gate x"),
            "XMPA5": ("core", "reference stack, diode from a4 to x"),
            "XMPB1": ("core", "output stack, VDDH to b1, gate a1"),
            "XMPB2": ("core", "output stack, cascode b1 to b2, gate x"),
            "XMPB3": ("core", "output stack, cascode b2 to b3, gate x"),
            "XMPB4": ("core", "output stack, cascode b3 to b4, gate x"),
            "XMPB5": ("core", "output stack, cascode b4 to y, gate x"),
            "XMN3": ("output stage", "VDDH inverter y to yb, pull-down"),
            "XMP3": ("output stage", "VDDH inverter y to yb, weak long pull-up"),
            **OUTPUT_ROLES,
        },
        study=StudyRow("PCCM4", "VDDL 250 mV, VDDH 1.0 V, 1 MHz, 45 nm", 14, "2.0", "0.27",
                       "0.031", "14.37", "26.7"),
        study_corner="tt_025C_1v20_vddl0v25",
        core_note="The cell's core has the study's 14 devices, with two diodes in the "
                  "reference stack where the textbook cascode has five, and its output stage "
                  "is added.",
        between_ends="at tt and at ss, 125 C no VDDL from 0.30 to 0.45 V meets both edge "
                     "rows, and at ss, -40 C the slew mismatch fails its row from 0.30 to "
                     "0.45 V and OUT does not follow 1 MHz at 0.30 and 0.35 V.",
        timing_note="The tables start from the DC point. After IN falls, node x recovers over "
                    "tens of microseconds, so a rise that follows a fall within a few "
                    "microseconds comes earlier than the tables give, and the edge bench's "
                    "rise below is such an edge. `signoff/pending` gives the difference at "
                    "tt, 250 mV (brief:test:pccm4_edge_bench_rise_delay).",
    ),
    "nu_clkbuf_x8": BufferSheet(
        description="Non-inverting VDDH clock buffer of drive 8, two inverters in series, "
                    "sized so that rise and fall match in delay and in slew.",
        roles={
            "XMN1": ("first stage", "inverter IN to a, pull-down"),
            "XMP1": ("first stage", "inverter IN to a, pull-up"),
            "XMN2": ("output stage", "inverter a to OUT, pull-down"),
            "XMP2": ("output stage", "inverter a to OUT, pull-up"),
        },
        kit_cell="sg13g2_buf_8",
    ),
}


# numbers

PREFIXES = {-18: "a", -15: "f", -12: "p", -9: "n", -6: "u", -3: "m", 0: "", 3: "k", 6: "M"}


def _finite(value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"not a finite number: {value!r}")
    return float(value)


def sig3(value: float) -> str:
    """Three significant figures, never in exponent form."""
    rounded = Decimal(f"{_finite(value):.3g}")
    if rounded == 0:
        return "0"
    places = max(0, 2 - rounded.adjusted())
    return f"{rounded:.{places}f}"


def si(value: float, unit: str) -> str:
    """Three significant figures with an SI prefix, such as 129 ns or 31.4 us."""
    rounded = Decimal(f"{_finite(value):.3g}")
    if rounded == 0:
        return f"0 {unit}"
    power = 3 * math.floor(rounded.adjusted() / 3)
    if power not in PREFIXES:
        raise DatasheetError(f"{value!r} {unit} is out of the prefix range")
    scaled = rounded.scaleb(-power)
    places = max(0, 2 - scaled.adjusted())
    return f"{scaled:.{places}f} {PREFIXES[power]}{unit}"


def um(value_nm: int) -> str:
    """Microns to the nm grid, with at least two decimals (6.62, 8.555, 80.00)."""
    text = f"{value_nm / 1000:.3f}"
    return text[:-1] if text.endswith("0") else text


SI_BASES = ("J", "W", "s", "F", "V", "A")
SI_POWERS = {prefix: power for power, prefix in PREFIXES.items()}


def si_unit(unit: str) -> tuple[int, str] | None:
    """(power, base) of an SI unit with or without its prefix, such as fJ or W."""
    if unit in SI_BASES:
        return 0, unit
    if len(unit) == 2 and unit[1] in SI_BASES and unit[0] in SI_POWERS and unit[0]:
        return SI_POWERS[unit[0]], unit[1]
    return None


def exact(value: Decimal) -> str:
    return format(value.normalize(), "f")


def limit_value(value: float, unit: str) -> str:
    """A limit without rounding, its prefix moved to suit the value (1000 fJ reads 1 pJ)."""
    number = Decimal(repr(_finite(value)))
    parsed = si_unit(unit)
    if parsed is None or number == 0:
        return f"{exact(number)} {unit}".rstrip()
    power, base = parsed
    scaled = number.scaleb(power)
    new_power = min(max(3 * math.floor(scaled.adjusted() / 3), min(PREFIXES)), max(PREFIXES))
    return f"{exact(scaled.scaleb(-new_power))} {PREFIXES[new_power]}{base}"


def limit_text(limits: list[Limit], figure: str) -> str:
    """Every bound on one figure, as in 'max 1 pJ'; empty where no row judges it."""
    parts = []
    for limit in limits:
        if limit.elsewhere:
            raise DatasheetError(f"[[spec]] {limit.row} judges {figure} with "
                                 f"{limit.elsewhere[0]}, which the datasheet does not run")
        bounds = [f"{word} {limit_value(value, limit.unit)}"
                  for word, value in (("min", limit.low), ("max", limit.high))
                  if value is not None]
        text = " and ".join(bounds)
        if limit.corners:
            text += " at " + ", ".join(limit.corners)
        if limit.stretch:
            text = "goal " + text
        parts.append(text)
    return "; ".join(parts)


def with_limit(label: str, text: str) -> str:
    return f"{label} ({text})" if text else label


def mismatch_pct(a: float, b: float) -> float:
    """|a - b| over their mean, in percent, as the edge bench computes it."""
    mean = (a + b) / 2
    if not mean > 0:
        raise DatasheetError(f"no mismatch of {a!r} and {b!r}")
    return 100 * abs(a - b) / mean


def converts(energy_figures: dict[str, float]) -> bool:
    return min(energy_figures["swing_high_pct"], energy_figures["swing_low_pct"]) >= SWING_MIN_PCT


def digest(path: Path) -> str:
    try:
        return hashlib.sha256(path.read_bytes()).hexdigest()[:16]
    except OSError as err:
        raise DatasheetError(f"{path}: {err.strerror}") from None


# inputs

def read_char(path: Path, cell: str, corners: dict[str, dict], netlist_sha256: str) -> dict:
    """The characterisation, checked against the limits file's corners and the netlist."""
    try:
        char = json.loads(path.read_text())
    except OSError as err:
        raise DatasheetError(f"{path}: {err.strerror}; run python -m nushift.characterise "
                             f"{cell}") from None
    except ValueError as err:
        raise DatasheetError(f"{path}: not JSON: {err}") from None
    if not isinstance(char, dict):
        raise DatasheetError(f"{path}: not a characterisation")
    for key in ("cell", "netlist_sha256", "max_load_f", "corners"):
        if key not in char:
            raise DatasheetError(f"{path}: lacks {key}")
    if char["cell"] != cell:
        raise DatasheetError(f"{path}: characterises {char['cell']!r}, not {cell!r}")
    if char["netlist_sha256"] != netlist_sha256:
        raise DatasheetError(f"{path}: made from another extracted netlist than the one in "
                             "build/extracted; characterise again")
    _finite(char["max_load_f"])
    if not isinstance(char["corners"], dict) or set(char["corners"]) != set(corners):
        raise DatasheetError(f"{path}: corners {sorted(char['corners'])} are not those of "
                             f"the limits file {sorted(corners)}")
    for name, corner in corners.items():
        data = char["corners"][name]
        if not isinstance(data, dict):
            raise DatasheetError(f"{path}: corner {name} is not a table of figures")
        for key in CORNER_KEYS:
            if key not in data:
                raise DatasheetError(f"{path}: corner {name} lacks {key}")
        for key in ("process", "temp", "vdd", "vddl"):
            if data[key] != corner[key]:
                raise DatasheetError(f"{path}: corner {name} has {key} {data[key]!r}, the "
                                     f"limits file {corner[key]!r}")
        rows, columns = len(data["slews_s"]), len(data["loads_f"])
        for key in TABLE_KEYS:
            table = data[key]
            if (not isinstance(table, list) or len(table) != rows
                    or any(not isinstance(r, list) or len(r) != columns for r in table)):
                raise DatasheetError(f"{path}: corner {name} {key} is not {rows} by {columns}")
            for row in table:
                for value in row:
                    _checked(path, name, key, value)
        i, j = SPECIFY_POINT
        if i >= rows or j >= columns:
            raise DatasheetError(f"{path}: corner {name} has no table entry {SPECIFY_POINT}")
        for key in CORNER_KEYS[4:]:
            if key not in TABLE_KEYS:
                values = data[key] if isinstance(data[key], list) else [data[key]]
                for value in values:
                    _checked(path, name, key, value)
    return char


def _checked(path: Path, corner: str, key: str, value) -> float:
    try:
        return _finite(value)
    except DatasheetError:
        raise DatasheetError(f"{path}: corner {corner} {key} holds {value!r}") from None


def read_lef(path: Path, cell: str) -> lefmod.Lef:
    try:
        return lefmod.read_abstract(path, cell)
    except lefmod.LefError as err:
        raise DatasheetError(str(err)) from None


def device_region(lef: lefmod.Lef, lef_path: Path) -> str:
    """The OBS box on Metal1, which covers the rings' outline whole."""
    rects = lef.obs.get("Metal1", [])
    if len(rects) != 1:
        raise DatasheetError(f"{lef_path}: {len(rects)} Metal1 OBS rectangles, expected one")
    x0, y0, x1, y1 = rects[0]
    return (f"x {um(x0)} to {um(x1)} um, y {um(y0)} to {um(y1)} um, OBS on Metal1 to Metal4 "
            "and Via1 to Via4")


def check_frame(lef: lefmod.Lef, frame: templatemod.Template, cell: circuit.Cell, lef_path: Path) -> None:
    """The LEF must show the template's outline and straps and the intent file's pins."""
    if (lef.width_nm, lef.height_nm) != (frame.width_nm, frame.height_nm):
        raise DatasheetError(f"{lef_path}: SIZE {um(lef.width_nm)} BY {um(lef.height_nm)}, the "
                             f"template {um(frame.width_nm)} by {um(frame.height_nm)}")
    if set(lef.pins) != set(cell.ports):
        raise DatasheetError(f"{lef_path}: pins {sorted(lef.pins)}, ports {sorted(cell.ports)}")
    for net, (low, high) in frame.straps.items():
        rect = lef.pins[net].rect_nm
        if rect != (0, low, frame.width_nm, high):
            raise DatasheetError(f"{lef_path}: {net} at {rect}, the template's strap "
                                 f"(0, {low}, {frame.width_nm}, {high})")
    for pin in cell.pins:
        x0, y0, x1, y1 = lef.pins[pin.net].rect_nm
        edge_y = 0 if pin.edge == "bottom" else frame.height_nm
        if x0 + x1 != 2 * pin.x_nm or edge_y not in (y0, y1):
            raise DatasheetError(f"{lef_path}: pin {pin.net} at {lef.pins[pin.net].rect_nm}, "
                                 f"the intent's x {um(pin.x_nm)} um on the {pin.edge} edge")


def sizing_rows(cell: circuit.Cell, roles: dict) -> list[tuple]:
    names = [d.name for d in cell.devices]
    if set(names) != set(roles):
        raise DatasheetError(f"{cell.name}: devices {sorted(names)}, roles for {sorted(roles)}")
    return [(d, *roles[d.name]) for d in cell.devices]


# bench runs

@dataclass
class Run:
    folder: Path
    deck: str
    names: list[str]
    # the benches print a converter's figures with its name in front
    prefix: str = ""


def run_all(runs: dict, kit, jobs: int) -> dict:
    """Every run in its own folder, at most jobs at once; key -> figures, without the
    run's prefix."""
    def one(run: Run) -> dict[str, float]:
        printed = spice.figures(spice.run(run.folder, run.deck, kit),
                                [run.prefix + name for name in run.names])
        return {name: printed[run.prefix + name] for name in run.names}

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(one, run) for key, run in runs.items()}
        return {key: future.result() for key, future in futures.items()}


def _fresh(folder: Path) -> Path:
    if folder.exists():
        shutil.rmtree(folder)
    return folder


def deck_cells(text: str, library: list[str]) -> list[str]:
    """The library cells that a deck instantiates, in library order."""
    used = {line.split()[-1] for line in text.splitlines()
            if line[:1].lower() == "x" and len(line.split()) > 2}
    return [cell for cell in library if cell in used]


def bench_netlists(root: Path, library: list[str]) -> list[Path]:
    """The extracted netlist of every library cell that a bench instantiates."""
    cells = []
    for deck in (EDGE_BENCH, ENERGY_BENCH, STATIC_BENCH, FO4_BENCH):
        cells += [c for c in deck_cells(_read(root / deck), library) if c not in cells]
    return [(root / "build" / "extracted" / f"{cell}.spice").absolute() for cell in cells]


def library_cells(root: Path) -> list[str]:
    cells = _toml(root / CONFIG).get("library", {}).get("cells")
    if not isinstance(cells, list) or not all(isinstance(c, str) for c in cells):
        raise DatasheetError(f"{root / CONFIG}: [library] cells is not a list of names")
    return cells


def compared_cells(cell: str, root: Path, library: list[str]) -> list[str]:
    """The cell, then every other converter that all four benches hold."""
    held = [set(deck_cells(_read(root / deck), library))
            for deck in (EDGE_BENCH, ENERGY_BENCH, STATIC_BENCH, FO4_BENCH)]
    if any(cell not in cells for cells in held):
        raise DatasheetError(f"the benches do not all instantiate {cell}")
    return [cell] + [c for c in library if c != cell and all(c in cells for cells in held)]


def bench_runs(cells: list[str], corners: dict[str, dict], netlists: list[Path], folder: Path,
               kit, root: Path) -> dict:
    """Each bench at each corner, reading the figures of every converter of cells. The FO4
    bench also gets the kit's stdcell netlist and gives the chain's own stage delays."""
    decks = {"edges": (EDGE_BENCH, EDGE_TABLE_FIGURES, []),
             "energy": (ENERGY_BENCH, ENERGY_FIGURES, []),
             "static": (STATIC_BENCH, STATIC_FIGURES, []),
             "fo4": (FO4_BENCH, FO4_FIGURES, FO4_STAGE_FIGURES)}
    texts = {key: _read(root / deck) for key, (deck, _, _) in decks.items()}
    stdcells = kit.root / kitmod.STDCELL_SPICE
    runs = {}
    for name, corner in corners.items():
        for key, (_, figures, own) in decks.items():
            included = netlists + ([stdcells] if key == "fo4" else [])
            runs[name, key] = Run(folder / name / key,
                                  spice.deck(texts[key], corner, kit, included),
                                  own + [f"{cell}_{figure}" for cell in cells
                                         for figure in figures])
    return runs


def of_cell(figures: dict[str, float], cell: str, names: list[str]) -> dict[str, float]:
    """One converter's figures of a bench run, without its name in front."""
    return {name: figures[f"{cell}_{name}"] for name in names}


def sweep_runs(cell: str, corners: dict[str, dict], netlists: list[Path], folder: Path, kit,
               root: Path, points=None) -> dict:
    """The edge bench and the energy bench at each VDDL of the sweep, for each plot corner."""
    edges = _read(root / EDGE_BENCH)
    energy = _read(root / ENERGY_BENCH)
    prefix = f"{cell}_"
    runs = {}
    for base in PLOT_CORNERS:
        for vddl in points or SWEEP_VDDL:
            corner = dict(corners[base], vddl=vddl)
            where = folder / f"{base.rsplit('_vddl', 1)[0]}_vddl{vddl:.2f}".replace(".", "v")
            runs[base, vddl, "edges"] = Run(where / "edges",
                                            spice.deck(edges, corner, kit, netlists),
                                            EDGE_FIGURES, prefix)
            runs[base, vddl, "energy"] = Run(where / "energy",
                                             spice.deck(energy, corner, kit, netlists),
                                             ENERGY_FIGURES, prefix)
    return runs


def _read(path: Path) -> str:
    try:
        return path.read_text()
    except OSError as err:
        raise DatasheetError(f"{path}: {err.strerror}") from None


# the document

def md_table(header: list[str], rows: list[list[str]]) -> list[str]:
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def greatest_input_cap(char: dict) -> tuple[float, str]:
    """The largest input capacitance over every corner and both edges, and where it is."""
    best = None
    for name, data in char["corners"].items():
        for edge in ("rise", "fall"):
            value = data[f"input_cap_{edge}_f"]
            if best is None or value > best[0]:
                best = (value, name)
    return best


def supply_range(corners: dict[str, dict], key: str) -> str:
    values = [c[key] for c in corners.values()]
    low, high = min(values), max(values)
    return f"{low:.2f} V" if low == high else f"{low:.2f} to {high:.2f} V"


def value_range(points: dict[str, dict], key: str, unit: str) -> str:
    values = [p[key] for p in points.values()]
    low, high = si(min(values), unit), si(max(values), unit)
    return low if low == high else f"{low} to {high}"


def loads_compared(points: dict[str, dict], drive: Drive) -> str:
    table = value_range(points, "load_f", "F")
    bench = si(drive.load_f, "F")
    if table == bench:
        return f"Both load OUT with {bench}."
    return f"This table loads OUT with {table} and the edge bench with {bench}."


def table_point(data: dict) -> dict[str, float]:
    i, j = SPECIFY_POINT
    out = {key: data[key][i][j] for key in TABLE_KEYS}
    out["slew_in_s"] = data["slews_s"][i]
    out["load_f"] = data["loads_f"][j]
    return out


def header_lines(cell: str, sheet) -> list[str]:
    return [f"# {cell}", "",
            f"Generated by `{COMMAND} {cell}` (nushift/datasheet.py). Do not edit: `make views` "
            "copies it from build/datasheets/. Each table names its inputs with the first 16 "
            "hex digits of their sha256.", "",
            sheet.description, ""]


def pin_lines(char: dict, lef: lefmod.Lef, circ: circuit.Cell, sources: str,
              where: dict[str, str] | None = None) -> list[str]:
    """where: the name under which a corner's figures are given, if not its own."""
    cap, cap_corner = greatest_input_cap(char)
    caps = {"IN": f"{si(cap, 'F')} (greatest, at {(where or {}).get(cap_corner, cap_corner)})",
            "OUT": f"{si(char['max_load_f'], 'F')} (max load)"}
    domains = {pin.net: pin.supply for pin in circ.pins}
    out = ["## Pins", ""]
    rows = []
    for name in circ.ports:
        pin = lef.pins[name]
        x0, y0, x1, y1 = pin.rect_nm
        place = (f"x {um(x0)} to {um(x1)} um, y {um(y0)} to {um(y1)} um")
        rows.append([name, pin.direction.lower(), pin.use.lower(),
                     domains.get(name, "-"), f"{pin.layer}, {place}", caps.get(name, "-")])
    out += md_table(["pin", "direction", "use", "domain", "shape", "capacitance"], rows)
    out += ["", f"From {sources}.", ""]
    return out


def unused_supplies(circ: circuit.Cell) -> list[str]:
    """The cell's supplies that no device terminal connects to."""
    used = {net for d in circ.devices for net in (d.d, d.g, d.s, d.b)}
    return [name for name in circ.supplies if name not in used]


def vddl_values(corners: dict[str, dict]) -> list[float]:
    """The VDDL values of the corners, each once, lowest first."""
    return sorted({c["vddl"] for c in corners.values()})


def vddl_ends(corners: dict[str, dict], between_ends: str) -> str:
    """A converter's Supplies sentence on the ranges: its rows are judged at the corners' two
    VDDL values, and between_ends names where they fail between them."""
    ends = vddl_values(corners)
    if len(ends) != 2:
        raise DatasheetError(f"{LIMITS}: the corners put VDDL at "
                             f"{', '.join(f'{v:.2f}' for v in ends)} V, and the Supplies "
                             "section speaks of two ends")
    return (f"The cell is characterised, and its rows are judged, at VDDL {ends[0]:.2f} and "
            f"{ends[1]:.2f} V alone. Between the two its figures are not bounded by those at "
            f"the ends: {between_ends}")


def supply_lines(lef: lefmod.Lef, circ: circuit.Cell, corners: dict[str, dict],
                 sources: str, ranges: str) -> list[str]:
    """ranges: what the table's ranges of the supplies stand for."""
    out = ["## Supplies", "",
           "Each supply is a Metal5 strap across the full width, so abutted cells continue "
           f"the buses. {ranges}", ""]
    for name in unused_supplies(circ):
        out[-2] += (f" No device connects to {name}, whose strap only carries the bus through "
                    "the cell.")
    ranges = {"VDDH": supply_range(corners, "vdd"), "VDDL": supply_range(corners, "vddl"),
              "VSS": "0 V"}
    rows = []
    for name in ("VDDH", "VDDL", "VSS"):
        _, y0, _, y1 = lef.pins[name].rect_nm
        rows.append([name, f"{um(y0)} to {um(y1)} um", ranges[name]])
    out += md_table(["supply", "strap, y", "range"], rows)
    out += ["", f"From {sources} and the corners of `{LIMITS}`.", ""]
    return out


def frame_lines(cell: str, lef: lefmod.Lef, frame: templatemod.Template, circ: circuit.Cell,
                limits: Limits, sources: str) -> list[str]:
    lef_path = f"build/lef/{cell}.lef"
    out = ["## Area and frame", "",
           "The outline and straps are the library's cell template, and the pins sit where "
           "the cell's intent file puts them.", ""]
    size = f"{um(lef.width_nm)} x {um(lef.height_nm)} um"
    bounds = [limit_text(limits.of(f"{cell}.{key}"), f"{cell}.{key}")
              for key in ("width_um", "height_um")]
    bounds = [f"{word} {text}" for word, text in zip(("width", "height"), bounds) if text]
    rows = [["size", with_limit(size, ", ".join(bounds))],
            ["area", with_limit(f"{lef.width_nm * lef.height_nm / 1e6:.2f} um²",
                                limit_text(limits.of(f"{cell}.area_um2"), f"{cell}.area_um2"))],
            ["width", "the pad pitch of the kit's sg13g2_io pads"],
            ["symmetry", f"{lef.symmetry} (a flip about the x axis would move the straps)"],
            ["guard rings", f"{um(frame.ring_nm)} um wide, outer edge at least "
                            f"{um(frame.edge_nm)} um from every cell edge"],
            ["device region", device_region(lef, lef_path)],
            ["feed-through band", f"x {um(frame.band_x_nm)} to {um(frame.width_nm)} um, no "
                                  "device and no OBS on Metal2 to Metal4"]]
    for pin in circ.pins:
        antenna = lef.pins[pin.net]
        area = antenna.antenna_gate_nm2 if pin.edge == "bottom" else antenna.antenna_diff_nm2
        kind = "gate" if pin.edge == "bottom" else "diffusion"
        if area is None:
            raise DatasheetError(f"{lef_path}: pin {pin.net} has no antenna {kind} area")
        rows.append([f"{pin.net} pin", f"Metal2 head {um(frame.pin_w_nm)} um wide at x "
                     f"{um(pin.x_nm)} um, {pin.edge} edge; antenna {kind} area "
                     f"{area / 1e6:.4f} um²"])
    out += md_table(["item", "value"], rows)
    out += ["", f"From {sources} and the cell template.", ""]
    return out


def timing_rows(points: dict[str, dict]) -> list[list[str]]:
    rows = []
    for name, p in points.items():
        rows.append([name, si(p["slew_in_s"], "s"), si(p["load_f"], "F"),
                     si(p["delay_rise_s"], "s"), si(p["delay_fall_s"], "s"),
                     sig3(mismatch_pct(p["delay_rise_s"], p["delay_fall_s"])) + " %",
                     si(p["slew_rise_s"], "s"), si(p["slew_fall_s"], "s"),
                     sig3(mismatch_pct(p["slew_rise_s"], p["slew_fall_s"])) + " %"])
    return rows


TIMING_HEADER = ["input slew", "load", "rise delay", "fall delay", "delay mismatch",
                 "rise slew", "fall slew", "slew mismatch"]


def pulse_lines(datas: dict[str, dict], first: str, supply: str, sources: str) -> list[str]:
    """datas: each row's name -> its corner of the characterisation."""
    out = ["## Input capacitance and pulse width", "",
           f"Input capacitance is IN's charge over {supply} on the fastest ramp into the "
           "lightest load. The minimum pulse widths, between IN's 50 % points, are the shortest "
           "after which OUT still makes a full swing into the pulse load.", ""]
    rows = []
    for name, data in datas.items():
        rows.append([name, si(data["input_cap_rise_f"], "F"), si(data["input_cap_fall_f"], "F"),
                     si(data["min_pulse_high_s"], "s"), si(data["min_pulse_low_s"], "s"),
                     f"{si(data['pulse_slew_s'], 's')}, {si(data['pulse_load_f'], 'F')}"])
    out += md_table([first, "IN cap, rise", "IN cap, fall", "min pulse, high",
                     "min pulse, low", "pulse slew and load"], rows)
    out += ["", f"From {sources}.", ""]
    return out


def sizing_lines(devices: list[tuple], sources: str) -> list[str]:
    out = ["## Sizing", "",
           "Every device is sg13_lv_nmos or sg13_lv_pmos. A device wider than one finger is "
           "drawn as parallel fingers of equal width.", ""]
    rows = [[d.name, stage, role, d.kind, um(d.w_nm), um(d.l_nm), str(d.fingers),
             um(d.finger_w_nm)] for d, stage, role in devices]
    out += md_table(["device", "stage", "role", "type", "W (um)", "L (um)", "fingers",
                     "finger W (um)"], rows)
    out += ["", f"From {sources}.", ""]
    return out


def render(cell: str, sheet: Sheet, char: dict, lef: lefmod.Lef, frame: templatemod.Template,
           circ: circuit.Cell, benches: dict, corners: dict[str, dict],
           digests: dict[str, str], limits: Limits, drives: dict[str, Drive],
           cells: list[str]) -> str:
    """cells: this cell, then the converters whose bench figures stand beside its own."""
    def source(*keys: str) -> str:
        return ", ".join(f"`{key}` ({digests[key]})" for key in keys)

    char_path = f"build/char/{cell}.json"
    lef_path = f"build/lef/{cell}.lef"
    # the benches run every converter's extracted netlist
    netlist_paths = [key for key in digests if key.startswith("build/extracted/")]
    schematic_path = f"cells/{cell}/{cell}.spice"
    intent_path = f"cells/{cell}/{cell}.toml"
    energy_path, static_path = str(ENERGY_BENCH), str(STATIC_BENCH)

    out = header_lines(cell, sheet)

    # function and pins
    out += ["## Function", "",
            "OUT = IN. IN swings between VSS and VDDL, OUT between VSS and VDDH. The cell "
            "needs both supplies and has no enable. IN is to be driven by logic. At 125 C "
            "with VDDL of 0.35 V or more, an IN edge far slower than the Liberty's input slews "
            "makes OUT switch several times for one IN edge, and IN held at its switching "
            "point makes OUT oscillate.", ""]
    out += pin_lines(char, lef, circ, source(lef_path, char_path))
    out += supply_lines(lef, circ, corners, source(lef_path),
                        vddl_ends(corners, sheet.between_ends))
    out += frame_lines(cell, lef, frame, circ, limits, source(lef_path, intent_path))

    # timing
    edge_drive = drives[str(EDGE_BENCH)]
    i, j = SPECIFY_POINT
    points = {name: table_point(char["corners"][name]) for name in corners}
    out += ["## Timing", "",
            f"Delays and slews are the Liberty's table entry {SPECIFY_POINT} at every corner "
            f"(input slew index {i}, load index {j}), the entry whose {SPECIFY_CORNER} values "
            "the Verilog's specify block carries. Delays run from 50 % of VDDL at IN to 50 % "
            "of VDDH at OUT, slews from 10 % to 90 % of VDDL at IN and of VDDH at OUT, and a "
            "mismatch is the difference of rise and fall over their mean.", "",
            "No limit applies to this table. The mismatch limits are judged on the edge bench "
            "of the next section, which drives IN with another edge, so its mismatches are "
            f"not those of this table. This table's input slew is {value_range(points, 'slew_in_s', 's')} over the "
            f"corners, where the edge bench has {si(0.8 * edge_drive.edge_s, 's')} at "
            f"every corner. {loads_compared(points, edge_drive)}", ""]
    if sheet.timing_note:
        out += [sheet.timing_note, ""]
    out += md_table(["corner"] + TIMING_HEADER, timing_rows(points))
    out += ["", f"From {source(char_path)}.", ""]

    # edge matching
    def bench_limit(deck: Path, name: str, of: str = cell) -> str:
        return limit_text(limits.of_bench(deck, f"{of}_{name}"), f"{deck} {of}_{name}")

    # A bench table holds every compared converter. Its header carries a limit that all of
    # them share; limits that differ are listed under the table instead.
    def shared_limit(label: str, deck: Path, name: str, notes: list[str]) -> str:
        texts = {c: bench_limit(deck, name, c) for c in cells}
        if len(set(texts.values())) == 1:
            return with_limit(label, texts[cell])
        notes.append(f"{label}: " + ", ".join(f"{c} ({text or 'none'})"
                                              for c, text in texts.items()))
        return label

    others = ", ".join(cells[1:])
    beside = (f" Each corner has a row for {cell} and one for {others}, from the same ngspice "
              "run, so the converters can be compared." if others else "")
    out += ["## Edge matching", "",
            f"The edge bench drives IN with a {si(edge_drive.edge_s, 's')} ramp from 0 to VDDL "
            f"and back ({si(0.8 * edge_drive.edge_s, 's')} from 10 % to 90 %), with "
            f"{si(edge_drive.load_f, 'F')} on OUT, at every corner. Its mismatches are the "
            f"figures that the [[spec]] rows of {source(str(LIMITS), str(ADDED))} judge, and the figures that "
            "`signoff/pending` gives for a corner that misses come from the same bench. "
            "Delays, slews and mismatches are measured as in the table above." + beside, ""]
    rows = []
    for name in corners:
        for c in cells:
            edges = of_cell(benches[name, "edges"], c, EDGE_TABLE_FIGURES)
            rows.append([name, c, si(edges["tpd_rise_s"], "s"), si(edges["tpd_fall_s"], "s"),
                         sig3(edges["delay_mismatch_pct"]) + " %",
                         si(edges["slew_rise_s"], "s"), si(edges["slew_fall_s"], "s"),
                         sig3(edges["slew_mismatch_pct"]) + " %"])
    notes: list[str] = []
    out += md_table(["corner", "cell", "rise delay", "fall delay",
                     shared_limit("delay mismatch", EDGE_BENCH, "delay_mismatch_pct", notes),
                     "rise slew", "fall slew",
                     shared_limit("slew mismatch", EDGE_BENCH, "slew_mismatch_pct", notes)],
                    rows)
    out += [""] + [f"Limits of {note}." for note in notes] + ([""] if notes else [])
    out += [f"ngspice runs of {source(str(EDGE_BENCH))} on {source(*netlist_paths)}, limits "
            f"from {source(str(LIMITS), str(ADDED))}.", ""]

    # delay against the VDDL logic
    out += ["## Delay against the VDDL logic", "",
            "A converter sits at the end of a path of VDDL logic, so its delay is also given in "
            "units of that logic's own gate delay. The FO4 bench runs a fan-out-of-4 chain of "
            "the kit's sg13g2_inv_1 on VDDL beside the converters, in the same ngspice run. "
            "A stage of the chain drives IN with the converter as one of its four loads, so "
            "IN carries the edge that the logic really makes, and OUT drives 10 fF. The stage "
            "delay is the mean of the chain's rising and falling stage delay, and the ratio is "
            "the mean of the converter's rise and fall delay over it. The inverter is the "
            "kit's SPICE netlist here, while signoff's rows run the same deck on the inverter "
            "it extracts from the kit's layout, so `signoff/pending` gives slightly different "
            "ratios." + beside, ""]
    rows = []
    for name in corners:
        stage = benches[name, "fo4"]
        for c in cells:
            fo4 = of_cell(benches[name, "fo4"], c, FO4_FIGURES)
            rows.append([name, c, si(stage["fo4_s"], "s"), si(fo4["rise_s"], "s"),
                         si(fo4["fall_s"], "s"), sig3(fo4["delay_over_fo4"])])
    notes = []
    out += md_table(["corner", "cell", "stage delay", "rise delay", "fall delay",
                     shared_limit("delay over FO4", FO4_BENCH, "delay_over_fo4", notes)], rows)
    out += [""] + [f"Limits of {note}." for note in notes] + ([""] if notes else [])
    out += [f"ngspice runs of {source(str(FO4_BENCH))} on {source(*netlist_paths)} and the "
            f"kit's {source(STDCELL_KEY)}, limits from {source(str(LIMITS), str(ADDED))}.", ""]

    out += pulse_lines({name: char["corners"][name] for name in corners}, "corner", "VDDL",
                       source(char_path))

    # power
    energy_drive = drives[energy_path]
    energy_limit = bench_limit(ENERGY_BENCH, "energy_per_cycle_fj")
    low_limit = bench_limit(STATIC_BENCH, "static_power_in_low_nw")
    high_limit = bench_limit(STATIC_BENCH, "static_power_in_high_nw")
    out += ["## Energy and static power", "",
            "Energy per cycle is drawn from VDDH and VDDL together over one period of a 1 MHz "
            f"input, as in the study, with {si(energy_drive.edge_s, 's')} edges on IN and "
            f"{si(energy_drive.load_f, 'F')} on OUT. The swing figures give how far OUT passes "
            "its rails in each half period, in percent of VDDH. Where either is below "
            f"{SWING_MIN_PCT:g} % the cell does not follow 1 MHz, and no energy is given. "
            "Static power is drawn from both supplies with IN held low and held high, and "
            "nothing on OUT." + beside, ""]
    rows = []
    for name in corners:
        for c in cells:
            energy = of_cell(benches[name, "energy"], c, ENERGY_FIGURES)
            static = of_cell(benches[name, "static"], c, STATIC_FIGURES)
            joules = (si(energy["energy_per_cycle_fj"] * 1e-15, "J") if converts(energy)
                      else "does not follow 1 MHz")
            rows.append([name, c, joules, sig3(energy["swing_high_pct"]) + " %",
                         sig3(energy["swing_low_pct"]) + " %",
                         si(static["static_power_in_low_nw"] * 1e-9, "W"),
                         si(static["static_power_in_high_nw"] * 1e-9, "W")])
    notes = []
    out += md_table(["corner", "cell",
                     shared_limit("energy per cycle", ENERGY_BENCH, "energy_per_cycle_fj", notes),
                     shared_limit("swing high", ENERGY_BENCH, "swing_high_pct", notes),
                     shared_limit("swing low", ENERGY_BENCH, "swing_low_pct", notes),
                     shared_limit("static, IN low", STATIC_BENCH, "static_power_in_low_nw", notes),
                     shared_limit("static, IN high", STATIC_BENCH, "static_power_in_high_nw",
                                  notes)], rows)
    out += [""] + [f"Limits of {note}." for note in notes] + ([""] if notes else [])
    out += [f"ngspice runs of {source(energy_path, static_path)} on "
            f"{source(*netlist_paths)}, one run folder each under build/datasheets/runs/, limits "
            f"from {source(str(LIMITS), str(ADDED))}.", ""]

    # sizing
    devices = sizing_rows(circ, sheet.roles)
    out += sizing_lines(devices, source(schematic_path, intent_path))

    # the study's row
    row = sheet.study
    name = sheet.study_corner
    data = char["corners"][name]
    core = [d for d, stage, _ in devices if stage == "core"]
    point = table_point(data)
    energy = of_cell(benches[name, "energy"], cell, ENERGY_FIGURES)
    static = of_cell(benches[name, "static"], cell, STATIC_FIGURES)
    cell_energy = (si(energy["energy_per_cycle_fj"] * 1e-15, "J") if converts(energy)
                   else "does not follow 1 MHz")
    cell_cap = max(data["input_cap_rise_f"], data["input_cap_fall_f"])
    static_limit = ", ".join(f"{text} with IN {level}" for level, text
                             in (("low", low_limit), ("high", high_limit)) if text)
    out += ["## Beside the study", "",
            f"Table I of \"Level Converters for Ultra Low Power IoT Applications\" gives the "
            f"{row.circuit} at {row.conditions}. The cell is built in another process and "
            f"runs from a higher VDDH, so the row is context for the {name} figures and sets "
            f"no limit. {sheet.core_note} "
            f"The limit column holds the project's own limits from {source(str(LIMITS), str(ADDED))}.", ""]
    rows = [["transistors", str(row.transistors),
             f"{len(core)} in the core, {len(devices)} in the cell", "-"],
            ["total width", f"{row.total_width_um} um",
             f"{sig3(sum(d.w_nm for d in core) / 1000)} um in the core, "
             f"{sig3(sum(d.w_nm for d, _, _ in devices) / 1000)} um in the cell", "-"],
            ["input capacitance", f"{row.input_cap_ff} fF",
             f"{si(cell_cap, 'F')} (greater of rise and fall)", "-"],
            ["static power", f"{row.static_power_uw} uW",
             f"{si(static['static_power_in_low_nw'] * 1e-9, 'W')} with IN low, "
             f"{si(static['static_power_in_high_nw'] * 1e-9, 'W')} with IN high",
             static_limit or "-"],
            ["total energy per 1 MHz cycle", f"{row.energy_fj} fJ", cell_energy,
             energy_limit or "-"],
            ["average delay", f"{row.delay_ns} ns",
             f"{si((point['delay_rise_s'] + point['delay_fall_s']) / 2, 's')} (mean of rise "
             f"and fall at table entry {SPECIFY_POINT})", "-"]]
    out += md_table(["figure", f"study, {row.circuit}", f"{cell}, {name}", "limit"], rows)
    out += ["", f"From the tables above: {source(char_path, energy_path, static_path)} and "
            f"{source(schematic_path)}.", ""]

    # plots
    sweep = (f"VDDL from {SWEEP_VDDL[0]:.2f} to {SWEEP_VDDL[-1]:.2f} V in steps of "
             f"{SWEEP_VDDL[1] - SWEEP_VDDL[0]:.2f} V at {' and '.join(PLOT_CORNERS)}")
    out += ["## Plots", "",
            f"`make datasheets` draws three pictures into build/datasheets/, which are not "
            "committed.", "",
            f"- `{cell}_delay.png` gives the rise and fall delay of the edge bench over {sweep}, "
            f"with its {si(edge_drive.edge_s, 's')} input edge and "
            f"{si(edge_drive.load_f, 'F')} on OUT as in Edge matching.",
            f"- `{cell}_energy.png` gives the energy per 1 MHz cycle of the energy bench over "
            f"the same sweep, with its {si(energy_drive.edge_s, 's')} input edges and "
            f"{si(energy_drive.load_f, 'F')} on OUT. "
            + (f"The limit ({energy_limit}) is drawn across it. " if energy_limit else "")
            + "A VDDL at which OUT does not follow 1 MHz is marked with a cross at the foot.",
            f"- `{cell}_layout.png` is the layout on a white background, with a "
            f"{SCALE_BAR_UM} um scale bar under the outline.", ""]
    return "\n".join(out).rstrip("\n") + "\n"


# the clock buffer

NUMBER_WORDS = {1: "one", 2: "two", 3: "three", 4: "four", 5: "five", 6: "six", 7: "seven",
                8: "eight", 9: "nine", 10: "ten", 11: "eleven", 12: "twelve"}


def words(n: int) -> str:
    return NUMBER_WORDS.get(n, str(n))


def corner_points(corners: dict[str, dict]) -> dict[str, list[str]]:
    """The (process, VDDH, temperature) points of the corners, each named by its corners'
    names without the VDDL part, -> its corners in the limits file's order."""
    points: dict[str, list[str]] = {}
    for name in corners:
        base, found, _ = name.rpartition("_vddl")
        if not found or not base:
            raise DatasheetError(f"corner {name}: no _vddl part in its name")
        points.setdefault(base, []).append(name)
    seen = {}
    for point, names in points.items():
        keys = {(corners[n]["process"], corners[n]["vdd"], corners[n]["temp"]) for n in names}
        if len(keys) != 1:
            raise DatasheetError(f"corners {', '.join(names)} share the name {point} but not "
                                 "their process, VDDH and temperature")
        key = keys.pop()
        if key in seen:
            raise DatasheetError(f"points {seen[key]} and {point} have the same process, VDDH "
                                 "and temperature")
        seen[key] = point
    return points


def check_repeats(path: Path, char: dict, points: dict[str, list[str]] | None) -> None:
    """Each corner that repeat_of marks must hold exactly the figures of the corner it
    repeats. With points, the first corner of each point must be simulated and every other
    repeat it; without, no corner may be a repeat."""
    data = char["corners"]
    for name, corner in data.items():
        first = corner.get("repeat_of")
        if first is None:
            continue
        if points is None:
            raise DatasheetError(f"{path}: corner {name} repeats {first!r}, but this sheet gives "
                                 "every corner of its own")
        if not isinstance(first, str) or first not in data or "repeat_of" in data[first]:
            raise DatasheetError(f"{path}: corner {name} repeats {first!r}, which is no "
                                 "simulated corner")
        for key in sorted((set(corner) | set(data[first])) - {"vddl", "repeat_of"}):
            if corner.get(key) != data[first].get(key):
                raise DatasheetError(f"{path}: corner {name} repeats {first} but differs in "
                                     f"{key}")
    for point, names in (points or {}).items():
        if "repeat_of" in data[names[0]]:
            raise DatasheetError(f"{path}: corner {names[0]}, the first of {point}, repeats "
                                 f"{data[names[0]]['repeat_of']}")
        for name in names[1:]:
            if data[name].get("repeat_of") != names[0]:
                raise DatasheetError(f"{path}: corner {name} has no repeat_of {names[0]}, "
                                     "though the cell's figures do not depend on VDDL")


def check_vddh_cell(circ: circuit.Cell) -> None:
    """The sheet gives one row for the corners that differ in VDDL only, which holds where
    no pin swings to VDDL and no device connects to it."""
    on_vddl = [p.net for p in circ.pins if p.supply == "VDDL"]
    if on_vddl:
        raise DatasheetError(f"{circ.name}: pin {on_vddl[0]} swings to VDDL")
    if "VDDL" not in unused_supplies(circ):
        device = next(d.name for d in circ.devices if "VDDL" in (d.d, d.g, d.s, d.b))
        raise DatasheetError(f"{circ.name}: device {device} connects to VDDL")


def kit_size_nm(path: Path, cell: str) -> tuple[int, int]:
    """Width and height of one MACRO of the kit's stdcell LEF."""
    m = re.search(rf"(?ms)^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$",
                  _read(path))
    if m is None:
        raise DatasheetError(f"{path}: no MACRO {cell}")
    sizes = re.findall(r"(?m)^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", m[1])
    if len(sizes) != 1:
        raise DatasheetError(f"{path}: MACRO {cell} has {len(sizes)} SIZE lines, expected one")
    return round(float(sizes[0][0]) * 1000), round(float(sizes[0][1]) * 1000)


def subckt_ports(path: Path, cell: str) -> list[str]:
    found = re.findall(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*)$", _read(path))
    if len(found) != 1:
        raise DatasheetError(f"{path}: {len(found)} .subckt lines of {cell}, expected one")
    return found[0].split()


@dataclass(frozen=True)
class ClockBench:
    """How the clock-buffer bench drives and loads its chains."""
    edge_s: float       # the clock's ramp from 0 to VDDH and back, 0 to 100 %
    period_s: float
    load_f: float       # on every OUT of either chain
    stages: int         # buffers in each chain


def clock_bench(path: Path, chains: dict[str, tuple[int, int]]) -> ClockBench:
    """The clock of the deck's one PULSE source, and the chains of each cell (-> the
    positions of its IN and OUT among an instance's nodes) from the clock onwards. Every
    capacitor of the deck is a load from a net to ground, and all of them are equal."""
    params: dict[str, str] = {}
    pulses, loads, instances = [], [], []
    for lineno, lower in deck_statements(path):
        fields = lower.split()
        if lower.startswith(".param"):
            _params(lower, params)
        elif lower[0] == "v" and "pulse" in lower:
            m = re.search(r"pulse\s*\(([^)]*)\)", lower)
            if m is None or len(fields) < 3:
                raise DatasheetError(f"{path}:{lineno}: PULSE source not read")
            pulses.append((lineno, fields[1], m[1].split()))
        elif lower[0] == "c":
            if len(fields) != 4 or "0" not in fields[1:3]:
                raise DatasheetError(f"{path}:{lineno}: a capacitor that is not from a net to "
                                     "ground")
            loads.append((lineno, fields[2] if fields[1] == "0" else fields[1], fields[3]))
        elif lower[0] == "x":
            instances.append((lineno, fields))

    def value(lineno: int, text: str) -> float:
        return deck_value(path, params, lineno, text)

    if len(pulses) != 1:
        raise DatasheetError(f"{path}: {len(pulses)} PULSE sources, expected the clock alone")
    lineno, clock, args = pulses[0]
    if len(args) < 7:
        raise DatasheetError(f"{path}:{lineno}: the clock's PULSE has no period")
    rise, fall, period = value(lineno, args[3]), value(lineno, args[4]), value(lineno, args[6])
    if rise != fall:
        raise DatasheetError(f"{path}:{lineno}: the clock rises in {rise:g} s and falls in "
                             f"{fall:g} s")

    stages, outs = {}, []
    for cell, (in_at, out_at) in chains.items():
        links = {}
        for lineno, fields in instances:
            if fields[-1] == cell.lower():
                nodes = fields[1:-1]
                if len(nodes) <= max(in_at, out_at):
                    raise DatasheetError(f"{path}:{lineno}: {cell} with {len(nodes)} nodes")
                links.setdefault(nodes[in_at], []).append(nodes[out_at])
        net, count = clock, 0
        while net in links:
            if len(links[net]) != 1:
                raise DatasheetError(f"{path}: {len(links[net])} instances of {cell} on net "
                                     f"{net}, expected a chain")
            net = links[net][0]
            outs.append(net)
            count += 1
        if count == 0:
            raise DatasheetError(f"{path}: no chain of {cell} from the clock {clock}")
        stages[cell] = count
    if len(set(stages.values())) != 1:
        raise DatasheetError(f"{path}: chains of " + ", ".join(f"{n} {c}" for c, n in
                                                               stages.items()))

    values = {value(lineno, text) for lineno, _, text in loads}
    if len(values) != 1:
        raise DatasheetError(f"{path}: {len(values)} values of load capacitors, expected one")
    loaded = {net for _, net, _ in loads}
    bare = [net for net in outs if net not in loaded]
    if bare:
        raise DatasheetError(f"{path}: no load on the chain's net {bare[0]}")
    load = values.pop()
    if not (rise > 0 and period > 0 and load > 0):
        raise DatasheetError(f"{path}: the clock's edge {rise:g} s, its period {period:g} s or "
                             f"the load {load:g} F is not positive")
    return ClockBench(rise, period, load, stages.popitem()[1])


def clkbuf_names(cell: str, kit_cell: str) -> list[str]:
    """Every figure of the clock-buffer bench that the sheet prints."""
    names = []
    for c in (cell, kit_cell):
        names += [f"{c}_{name}" for name in CHAIN_FIGURES]
        names += [f"anchor_{c}_{name}" for name in ANCHOR_FIGURES]
        names += [f"{c}_{name}" for name in HELD_FIGURES]
    return names + [f"{cell}_{name}" for name in RATIO_FIGURES]


def clkbuf_runs(cell: str, kit_cell: str, corners: dict[str, dict],
                points: dict[str, list[str]], includes: list[Path], folder: Path, kit,
                root: Path) -> dict:
    """One run of the clock-buffer bench for each point, at its first corner."""
    text = _read(root / CLKBUF_BENCH)
    names = clkbuf_names(cell, kit_cell)
    return {point: Run(folder / first / "clkbuf_edges",
                       spice.deck(text, corners[first], kit, includes), names)
            for point, (first, *_) in points.items()}


def render_buffer(cell: str, sheet: BufferSheet, char: dict, lef: lefmod.Lef,
                  frame: templatemod.Template, circ: circuit.Cell, benches: dict,
                  corners: dict[str, dict], points: dict[str, list[str]],
                  digests: dict[str, str], limits: Limits, clock: ClockBench,
                  kit_size: tuple[int, int]) -> str:
    """benches: point -> the figures of its run of the clock-buffer bench."""
    def source(*keys: str) -> str:
        return ", ".join(f"`{key}` ({digests[key]})" for key in keys)

    kit_cell = sheet.kit_cell
    char_path = f"build/char/{cell}.json"
    lef_path = f"build/lef/{cell}.lef"
    netlist_path = f"build/extracted/{cell}.spice"
    schematic_path = f"cells/{cell}/{cell}.spice"
    intent_path = f"cells/{cell}/{cell}.toml"
    bench_path = str(CLKBUF_BENCH)
    limit_files = source(str(LIMITS), str(ADDED))
    where = {name: point for point, names in points.items() for name in names}
    firsts = {point: char["corners"][names[0]] for point, names in points.items()}
    load = si(clock.load_f, "F")
    stages = words(clock.stages)

    out = header_lines(cell, sheet)

    # function
    vddls = vddl_values(corners)
    out += ["## Function", "",
            "OUT = IN. IN and OUT swing between VSS and VDDH, and the cell has no enable. No "
            "device connects to VDDL, whose strap passes through the cell so that the ring's "
            "VDDL bus continues.", "",
            f"The cell's figures therefore do not depend on VDDL. The {words(len(corners))} "
            f"corners of the limits file are {words(len(points))} points of process, VDDH and "
            f"temperature, at VDDL {' and '.join(f'{v:.2f}' for v in vddls)} V. The "
            "characterisation simulates the first corner of each point and repeats its "
            "figures at the others, so the Liberty of a repeated corner is that of the first. "
            "This sheet gives each point once, under the name in the first column.", ""]
    rows = []
    for point, names in points.items():
        corner = corners[names[0]]
        rows.append([point, corner["process"], f"{corner['temp']:g} C",
                     f"{corner['vdd']:.2f} V", names[0], ", ".join(names[1:]) or "-"])
    out += md_table(["point", "process", "temperature", "VDDH", "simulated at",
                     "repeated at"], rows)
    out += ["", f"From {source(char_path, str(LIMITS))}.", ""]

    out += pin_lines(char, lef, circ, source(lef_path, char_path), where)
    out += supply_lines(lef, circ, corners, source(lef_path),
                        "The ranges are those the cell is characterised over.")
    out += frame_lines(cell, lef, frame, circ, limits, source(lef_path, intent_path))

    # timing
    i, j = SPECIFY_POINT
    table = {point: table_point(data) for point, data in firsts.items()}
    out += ["## Timing", "",
            f"Delays and slews are the Liberty's table entry {SPECIFY_POINT} at every point "
            f"(input slew index {i}, load index {j}), the entry whose {SPECIFY_CORNER} values "
            "the Verilog's specify block carries. Delays run from 50 % of VDDH at IN to 50 % "
            "of VDDH at OUT, slews from 10 % to 90 % of VDDH at both pins, and a mismatch is "
            "the difference of rise and fall over their mean.", "",
            "No limit applies to this table. The mismatch limits are judged on the chain of "
            f"{stages} below, in which each buffer is driven by the one before it. This "
            f"table's input slew is {value_range(table, 'slew_in_s', 's')} over the points and "
            f"its load {value_range(table, 'load_f', 'F')}, where the chain has {load} on "
            "every OUT beside the next IN.", ""]
    if sheet.timing_note:
        out += [sheet.timing_note, ""]
    out += md_table(["point"] + TIMING_HEADER, timing_rows(table))
    out += ["", f"From {source(char_path)}.", ""]

    # bench figures beside the kit's
    judged = {name: bounds for name, bounds in limits.rows.items()
              if name.startswith(f"{limits.benches[bench_path]}.")}
    shown: set[str] = set()

    def limit_at(point: str, name: str) -> str:
        figure = f"{limits.benches[bench_path]}.{name}"
        applying = [row for row in judged.get(figure, [])
                    if not row.corners or set(row.corners) & set(points[point])]
        shown.update(row.row for row in applying)
        return limit_text(applying, f"{bench_path} {name}") or "-"

    def pair(point: str, label: str, ours: str, theirs: str, text) -> list[str]:
        figures = benches[point]
        return [point, label, text(figures[ours]),
                "-" if theirs is None else text(figures[theirs]), limit_at(point, ours)]

    def seconds(value: float) -> str:
        return si(value, "s")

    def percent(value: float) -> str:
        return sig3(value) + " %"

    edge_rows = [("rise delay", "tpd_rise_s", seconds), ("fall delay", "tpd_fall_s", seconds),
                 ("rise slew", "slew_rise_s", seconds), ("fall slew", "slew_fall_s", seconds),
                 ("delay mismatch", "delay_mismatch_pct", percent),
                 ("slew mismatch", "slew_mismatch_pct", percent)]
    rows = []
    for point in points:
        for label, name, text in edge_rows + [
                ("energy per transition", "energy_per_transition_fj",
                 lambda v: si(v * 1e-15, "J"))]:
            rows.append(pair(point, label, f"anchor_{cell}_{name}", f"anchor_{kit_cell}_{name}",
                             text))
        for label, name, text in (("input capacitance", "input_cap_ff",
                                   lambda v: si(v * 1e-15, "F")),
                                  ("leakage, IN low", "leakage_in_low_nw",
                                   lambda v: si(v * 1e-9, "W")),
                                  ("leakage, IN high", "leakage_in_high_nw",
                                   lambda v: si(v * 1e-9, "W"))):
            rows.append(pair(point, label, f"{cell}_{name}", f"{kit_cell}_{name}", text))
    runs = (f"ngspice runs of {source(bench_path)}, one for each point, on "
            f"{source(netlist_path)} and the kit's {source(STDCELL_KEY)}, made by "
            f"`{COMMAND} {cell}` in folders of their own under build/datasheets/runs/{cell}/, "
            f"limits from {limit_files}.")
    out += [f"## Beside {kit_cell}", "",
            f"The clock-buffer bench holds {cell} and the kit's {kit_cell} side by side in one "
            f"ngspice run, each at the same load. The table below places each cell in the "
            f"kit's own set-up, in which sg13g2_buf_2, driven by the clock's "
            f"{si(clock.edge_s, 's')} edge, drives IN, and OUT carries {load}. There each cell "
            "has a VDDH source of its own, and its energy per transition is the charge from "
            "that source over one clock period times VDDH, less the load's C VDDH², halved. "
            "Leakage is drawn from every supply of the cell with IN held low and held high. "
            "Input capacitance is IN's charge over VDDH from the clock's rise to half a period "
            f"later, with the clock on IN and {load} on OUT.", "",
            "Through nushift.spice, as here, both kit cells are the kit's schematic netlist. "
            "signoff's own run of the bench extracts them from the kit's layout, so its "
            f"figures for {kit_cell} differ slightly from these. The bench runs once for each "
            "point, at the corner the point is simulated at. The limit column holds the "
            f"[[spec]] rows on the figures of {cell}, where a goal is a stretch row.", ""]
    out += md_table(["point", "figure", cell, kit_cell, "limit"], rows)
    out += ["", runs, ""]

    kit_w, kit_h = kit_size
    out += [f"The area of {cell} is the library's {frame.width_nm / 1000:g} um pad-pitch "
            "frame, which every cell of the library has whatever its devices need. That of "
            f"{kit_cell} is its outline in the kit's stdcell rows.", ""]
    out += md_table(["item", cell, kit_cell],
                    [["size", f"{um(lef.width_nm)} x {um(lef.height_nm)} um",
                      f"{um(kit_w)} x {um(kit_h)} um"],
                     ["area", f"{lef.width_nm * lef.height_nm / 1e6:.2f} um²",
                      f"{kit_w * kit_h / 1e6:.2f} um²"]])
    out += ["", f"From {source(lef_path)} and the kit's {source(STDCELL_LEF)}.", ""]

    # the chain
    rows = []
    for point in points:
        for label, name, text in edge_rows + [
                ("duty-cycle distortion", "dcd_chain4_ps", lambda v: si(v * 1e-12, "s")),
                ("duty-cycle distortion, of the period", "dcd_chain4_pct", percent)]:
            rows.append(pair(point, label, f"{cell}_{name}", f"{kit_cell}_{name}", text))
        for label, name in (("delay mismatch over the kit's", "delay_mismatch_over_kit"),
                            ("slew mismatch over the kit's", "slew_mismatch_over_kit")):
            rows.append(pair(point, label, f"{cell}_{name}", None, sig3))
    out += [f"## Chain of {stages}", "",
            f"The sign-off rows judge the third buffer of a chain of {stages} {cell} driven "
            f"by the clock, with {load} on every OUT beside the next IN, and a chain of "
            f"{stages} {kit_cell} runs beside it in the same ngspice run. Delays, slews and "
            "mismatches are measured as in Timing, from the second buffer's OUT to the "
            "third's. The duty-cycle distortion is the difference of the high times at the "
            "last OUT and at the clock, in time and in percent of the clock's "
            f"{si(clock.period_s, 's')} period. The ratios give the mismatch of {cell} over "
            f"that of {kit_cell} in the same run.", ""]
    out += md_table(["point", "figure", cell, kit_cell, "limit"], rows)
    out += ["", runs, ""]

    missed = sorted({row.row for bounds in judged.values() for row in bounds} - shown)
    if missed:
        raise DatasheetError(f"[[spec]] {missed[0]} judges a figure of {bench_path} that the "
                             "sheet does not give")

    out += pulse_lines(firsts, "point", "VDDH", source(char_path))
    out += sizing_lines(sizing_rows(circ, sheet.roles), source(schematic_path, intent_path))
    out += ["## Plots", "",
            f"`make datasheets` draws `{cell}_layout.png` into build/datasheets/, which is not "
            f"committed. It is the layout on a white background, with a {SCALE_BAR_UM} um "
            "scale bar under the outline. The converters' VDDL sweeps are not drawn, because "
            "the cell's figures do not depend on VDDL.", ""]
    return "\n".join(out).rstrip("\n") + "\n"


def build_buffer(cell: str, sheet: BufferSheet, root: Path, out: Path, jobs: int,
                 plots: bool, corners: dict[str, dict], char: dict, lef: lefmod.Lef,
                 circ: circuit.Cell, kit, frame: templatemod.Template,
                 limits: Limits) -> list[Path]:
    check_vddh_cell(circ)
    points = corner_points(corners)
    check_repeats(root / "build" / "char" / f"{cell}.json", char, points)
    if str(CLKBUF_BENCH) not in limits.benches:
        raise DatasheetError(f"{root / CONFIG}: no [[bench]] with deck {CLKBUF_BENCH}")
    stdcells = kit.root / kitmod.STDCELL_SPICE
    ports = list(circ.ports)
    kit_ports = subckt_ports(stdcells, sheet.kit_cell)
    for port in (KIT_IN, KIT_OUT):
        if port not in kit_ports:
            raise DatasheetError(f"{stdcells}: {sheet.kit_cell} has no port {port}")
    clock = clock_bench(root / CLKBUF_BENCH,
                        {cell: (ports.index("IN"), ports.index("OUT")),
                         sheet.kit_cell: (kit_ports.index(KIT_IN), kit_ports.index(KIT_OUT))})
    kit_size = kit_size_nm(kit.root / STDCELL_LEF, sheet.kit_cell)

    netlist = f"build/extracted/{cell}.spice"
    inputs = [f"build/char/{cell}.json", f"build/lef/{cell}.lef", f"cells/{cell}/{cell}.spice",
              f"cells/{cell}/{cell}.toml", str(CLKBUF_BENCH), str(LIMITS), str(ADDED),
              str(CONFIG), netlist]
    digests = {path: digest(root / path) for path in inputs}
    digests[STDCELL_KEY] = digest(stdcells)
    digests[STDCELL_LEF] = digest(kit.root / STDCELL_LEF)

    runs_folder = out / "runs" / cell
    runs = clkbuf_runs(cell, sheet.kit_cell, corners, points,
                       [(root / netlist).absolute(), stdcells],
                       _fresh(runs_folder / "corners"), kit, root)
    benches = run_all(runs, kit, jobs)
    out.mkdir(parents=True, exist_ok=True)
    sheet_path = out / f"{cell}.md"
    sheet_path.write_text(render_buffer(cell, sheet, char, lef, frame, circ, benches, corners,
                                        points, digests, limits, clock, kit_size))
    written = [sheet_path]
    if plots:
        written.append(plot_layout(cell, root / "build" / "gds" / f"{cell}.gds", kit, out))
    return written


# plots

def energy_points(sweep: dict, base: str) -> tuple[list[tuple[float, float]], list[float]]:
    """(VDDL, fJ) where OUT follows 1 MHz, and the VDDL values where it does not."""
    good, bad = [], []
    for vddl in SWEEP_VDDL:
        figures = sweep[base, vddl, "energy"]
        if converts(figures):
            good.append((vddl, figures["energy_per_cycle_fj"]))
        else:
            bad.append(vddl)
    return good, bad


def bound_fj(limit: Limit, value: float) -> float:
    parsed = si_unit(limit.unit)
    if parsed is None or parsed[1] != "J":
        raise DatasheetError(f"[[spec]] {limit.row}: unit {limit.unit!r} is not one of energy")
    return float(Decimal(repr(value)).scaleb(parsed[0] + 15))


def plot_sweep(cell: str, sweep: dict, corners: dict[str, dict], out: Path, limits: Limits,
               drives: dict[str, Drive]) -> list[Path]:
    energy_bench = ENERGY_BENCH
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.transforms import blended_transform_factory

    styles = {PLOT_CORNERS[0]: "tab:blue", PLOT_CORNERS[1]: "tab:red"}
    written = []

    fig, ax = plt.subplots(figsize=(7, 4.5))
    for base in PLOT_CORNERS:
        label = f"{corners[base]['process']}, {corners[base]['temp']:g} C, " \
                f"VDDH {corners[base]['vdd']:.2f} V"
        for key, marker, dash in (("tpd_rise_s", "o", "-"), ("tpd_fall_s", "s", "--")):
            values = [sweep[base, v, "edges"][key] * 1e9 for v in SWEEP_VDDL]
            edge = "rise" if key == "tpd_rise_s" else "fall"
            ax.plot(SWEEP_VDDL, values, dash, marker=marker, color=styles[base],
                    label=f"{label}, {edge}")
    ax.set_yscale("log")
    ax.set_xlabel("VDDL (V)")
    ax.set_ylabel("delay, IN 50 % to OUT 50 % (ns)")
    drive = drives[str(EDGE_BENCH)]
    ax.set_title(f"{cell}: delay against VDDL, {EDGE_BENCH}\n"
                 f"IN edge {si(drive.edge_s, 's')} (0 to 100 %), {si(drive.load_f, 'F')} on OUT",
                 fontsize=10)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    written.append(_save(fig, out / f"{cell}_delay.png"))
    plt.close(fig)

    fig, ax = plt.subplots(figsize=(7, 4.5))
    stuck = blended_transform_factory(ax.transData, ax.transAxes)
    for base in PLOT_CORNERS:
        label = f"{corners[base]['process']}, {corners[base]['temp']:g} C, " \
                f"VDDH {corners[base]['vdd']:.2f} V"
        good, bad = energy_points(sweep, base)
        if good:
            ax.plot(*zip(*good), "-o", color=styles[base], label=label)
        if bad:
            ax.plot(bad, [0.04] * len(bad), "x", color=styles[base], markersize=10,
                    markeredgewidth=2, transform=stuck,
                    label=f"{label}: OUT does not follow 1 MHz")
    name = "energy_per_cycle_fj"
    for limit in limits.of_bench(energy_bench, f"{cell}_{name}"):
        text = limit_text([limit], f"{energy_bench} {cell}_{name}")
        for value in (limit.low, limit.high):
            if value is not None:
                ax.axhline(bound_fj(limit, value), color="black", linestyle=":",
                           label=f"limit {limit.row}: {text}")
    ax.set_yscale("log")
    ax.set_xlabel("VDDL (V)")
    ax.set_ylabel("energy per cycle, VDDH and VDDL (fJ)")
    drive = drives[str(energy_bench)]
    ax.set_title(f"{cell}: energy per 1 MHz cycle against VDDL, {energy_bench}\n"
                 f"IN edges {si(drive.edge_s, 's')} (0 to 100 %), {si(drive.load_f, 'F')} on OUT",
                 fontsize=10)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    written.append(_save(fig, out / f"{cell}_energy.png"))
    plt.close(fig)
    return written


def _save(fig, path: Path) -> Path:
    # no Software or date chunk, so an unchanged sweep gives the same bytes
    fig.savefig(path, dpi=120, metadata={"Software": None})
    return path


SCALE_BAR_UM = 10


def darker(color: int, most: float = 0.55) -> int:
    """An 0xRRGGBB colour scaled down to at most the given luminance."""
    r, g, b = (color >> 16) & 255, (color >> 8) & 255, color & 255
    luminance = (0.299 * r + 0.587 * g + 0.114 * b) / 255
    if luminance <= most:
        return color
    k = most / luminance
    return (int(r * k) << 16) | (int(g * k) << 8) | int(b * k)


def plot_layout(cell: str, gds: Path, kit, out: Path) -> Path:
    import klayout.db as kdb
    import klayout.lay as klay

    if not gds.is_file():
        raise DatasheetError(f"{gds}: missing; run make build/gds/{cell}.gds")
    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("ruler-color", "#000000")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(kit.root / kitmod.LAYER_PROPERTIES))

    # The kit's colours are chosen for a dark background, and its light ones (Metal2, the
    # strap labels) vanish on white, so we darken those.
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        if props.has_fill_color(True):
            props.fill_color = darker(props.eff_fill_color(True))
        if props.has_frame_color(True):
            props.frame_color = darker(props.eff_frame_color(True))
        layer.next()
    view.max_hier()

    # scale bar under the outline
    box = view.cellview(0).cell.dbbox()
    bar = klay.Annotation()
    bar.p1 = kdb.DPoint(box.left, box.bottom - 2.5)
    bar.p2 = kdb.DPoint(box.left + SCALE_BAR_UM, box.bottom - 2.5)
    bar.style = klay.Annotation.StyleRuler
    bar.fmt = f"{SCALE_BAR_UM} um"
    view.insert_annotation(bar)
    view.zoom_box(kdb.DBox(box.left - 2, box.bottom - 6, box.right + 2, box.top + 2))

    path = out / f"{cell}_layout.png"
    view.save_image_with_options(str(path), 2400, 960, 0, 0, 0, kdb.DBox(), False)
    return path


def sweep_table(sweep: dict) -> list[str]:
    rows = []
    for base in PLOT_CORNERS:
        for v in SWEEP_VDDL:
            edges, energy = sweep[base, v, "edges"], sweep[base, v, "energy"]
            rows.append([base.rsplit("_vddl", 1)[0], f"{v:.2f}", si(edges["tpd_rise_s"], "s"),
                         si(edges["tpd_fall_s"], "s"),
                         si(energy["energy_per_cycle_fj"] * 1e-15, "J"),
                         sig3(energy["swing_high_pct"]), sig3(energy["swing_low_pct"]),
                         "yes" if converts(energy) else "no"])
    return md_table(["corner", "VDDL (V)", "rise delay", "fall delay", "energy per cycle",
                     "swing high (%)", "swing low (%)", "follows 1 MHz"], rows)


# command

def build(cell: str, root: Path, out: Path, jobs: int, plots: bool) -> list[Path]:
    sheet = SHEETS.get(cell)
    if sheet is None:
        raise DatasheetError(f"no datasheet is set up for {cell}; cells: {sorted(SHEETS)}")
    corners = spice.corners(root / LIMITS)
    netlist = root / "build" / "extracted" / f"{cell}.spice"
    netlist_sha256 = _full_digest(netlist)
    char = read_char(root / "build" / "char" / f"{cell}.json", cell, corners, netlist_sha256)
    lef_path = root / "build" / "lef" / f"{cell}.lef"
    lef = read_lef(lef_path, cell)
    circ = circuit.load(cell, root)
    kit = kitmod.load()
    frame = templatemod.load()
    check_frame(lef, frame, circ, lef_path)
    sizing_rows(circ, sheet.roles)

    limits = read_limits(root / CONFIG, root)
    if isinstance(sheet, BufferSheet):
        return build_buffer(cell, sheet, root, out, jobs, plots, corners, char, lef, circ, kit,
                            frame, limits)
    check_repeats(root / "build" / "char" / f"{cell}.json", char, None)
    drives = {str(deck): bench_drive(root / deck, cell) for deck in (EDGE_BENCH, ENERGY_BENCH)}
    library = library_cells(root)
    netlists = bench_netlists(root, library)
    cells = compared_cells(cell, root, library)

    inputs = [f"build/char/{cell}.json", f"build/lef/{cell}.lef", f"cells/{cell}/{cell}.spice",
              f"cells/{cell}/{cell}.toml", str(ENERGY_BENCH), str(STATIC_BENCH), str(EDGE_BENCH),
              str(FO4_BENCH), str(LIMITS), str(ADDED), str(CONFIG)]
    inputs += [str(path.relative_to(root.absolute())) for path in netlists]
    digests = {path: digest(root / path) for path in inputs}
    digests[STDCELL_KEY] = digest(kit.root / kitmod.STDCELL_SPICE)

    runs_folder = out / "runs" / cell
    runs = bench_runs(cells, corners, netlists, _fresh(runs_folder / "corners"), kit, root)
    benches = run_all(runs, kit, jobs)
    out.mkdir(parents=True, exist_ok=True)
    sheet_path = out / f"{cell}.md"
    sheet_path.write_text(render(cell, sheet, char, lef, frame, circ, benches, corners, digests,
                                 limits, drives, cells))
    written = [sheet_path]

    if plots:
        runs = sweep_runs(cell, corners, netlists, _fresh(runs_folder / "sweep"), kit, root)
        sweep = run_all(runs, kit, jobs)
        print("\n".join(sweep_table(sweep)))
        written += plot_sweep(cell, sweep, corners, out, limits, drives)
        written.append(plot_layout(cell, root / "build" / "gds" / f"{cell}.gds", kit, out))
    return written


def _full_digest(path: Path) -> str:
    # the characteriser hashes the netlist's text
    return hashlib.sha256(_read(path).encode()).hexdigest()


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(description="write a cell's datasheet")
    parser.add_argument("cell")
    parser.add_argument("--plots", action="store_true",
                        help="also the VDDL sweep plots and the layout picture")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--out", type=Path, default=OUT_FOLDER)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("-j needs at least 1")
    try:
        written = build(args.cell, Path("."), args.out, args.jobs, args.plots)
    except (DatasheetError, SpiceError, kitmod.KitError, circuit.CircuitError) as err:
        print(f"datasheet: {err}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
