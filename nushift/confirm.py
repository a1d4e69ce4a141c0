"""Second simulations of Liberty figures that signoff does not simulate again.

    python -m nushift.confirm CELL CORNER

reads build/lib/nushift_CORNER.lib and runs benches/min_pulse.sp on the extracted cell with IN
pulses of 1.1 and 0.9 times min_pulse_width_high and _low: the longer pulses must give OUT a
full swing and the shorter ones must not.
"""

from __future__ import annotations

import re
import shutil
import sys
from bisect import bisect_right
from dataclasses import dataclass
from pathlib import Path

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
# run length and step after the pulse, in multiples of the longest pulse tried
STOP_PULSES = 8
STEP_PER_PULSE = 1 / 400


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


# the pulse bench

def pulse_bench(bench_text: str, level: str, width_s: float, edge_s: float, stop_s: float,
                step_s: float) -> str:
    """The bench with one pulse: high (from 0 to VDDL and back) or low (from VDDL to 0)."""
    if level not in ("high", "low"):
        raise ConfirmError(f"no pulse level {level!r}")
    if width_s <= edge_s:
        raise ConfirmError(f"a pulse of {width_s:g} s is no longer than its edge {edge_s:g} s")
    v0, v1 = ("0", "{vddl}") if level == "high" else ("{vddl}", "0")
    line = (f".param width={width_s:.6g} v0={v0} v1={v1} tr={edge_s:.6g} td={edge_s:.6g} "
            f"tstop={stop_s:.6g} tmax={step_s:.6g}")
    text, n = PARAM_LINE.subn(line, bench_text)
    if n != 1:
        raise ConfirmError(f"the bench holds {n} '.param width=' lines, expected 1")
    return text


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
        bench_text = (root / BENCH).read_text()
    except OSError as err:
        raise ConfirmError(f"{err.filename}: {err.strerror}") from None
    body = cell_text(lib_text, cell)
    widths = {"high": attribute(body, "min_pulse_width_high") * 1e-9,
              "low": attribute(body, "min_pulse_width_low") * 1e-9}
    # the characteriser's pulses have the table's fastest ramp
    edge = table(body, "cell_rise").slews[0] * 1e-9 * 100 / 80
    corner = spice.corners(root / LIMITS)[corner_name]
    kit = kitmod.load()
    longest = max(FACTORS) * max(widths.values())
    stop, step = STOP_PULSES * longest, longest * STEP_PER_PULSE
    if folder.exists():
        shutil.rmtree(folder)
    misses = []
    for level, width in widths.items():
        for factor in FACTORS:
            text = pulse_bench(bench_text, level, factor * width, edge, stop, step)
            deck = spice.deck(text, corner, kit, [Path(netlist).resolve()])
            log = spice.run(folder / f"{level}_{factor:g}", deck, kit)
            found = spice.figures(log, ["out_max", "out_min", "out_end"])
            full = swung(level, corner["vdd"], found)
            if full != (factor > 1):
                misses.append(f"{level} pulse of {factor:g} x {width * 1e9:.4g} ns: OUT "
                              f"{'made' if full else 'did not make'} a full swing "
                              f"(max {found['out_max']:.3g} V, min {found['out_min']:.3g} V)")
    return misses


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print("usage: python -m nushift.confirm CELL CORNER", file=sys.stderr)
        return 2
    cell, corner = argv
    try:
        misses = confirm_min_pulse(Path(f"build/lib/nushift_{corner}.lib"), cell, corner,
                                   Path(f"build/extracted/{cell}.spice"),
                                   Path(f"build/confirm/{cell}/{corner}"))
    except (ConfirmError, SpiceError, kitmod.KitError) as err:
        print(f"confirm: {err}", file=sys.stderr)
        return 1
    for line in misses:
        print(f"miss: {line}")
    print(f"{cell} {corner}: min_pulse_width {'fails' if misses else 'holds'} at "
          f"{' and '.join(f'{f:g}' for f in FACTORS)} times each value")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
