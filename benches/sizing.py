"""The sizing sweeps' shared driver: extracted variants through the sign-off benches, and the
schematic sweeps' own 1 MHz and slow-input benches."""
from __future__ import annotations

import argparse
import concurrent.futures
import dataclasses
import hashlib
import itertools
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path
from typing import Callable

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from nushift import kit as kitmod  # noqa: E402
from nushift import spice  # noqa: E402
from nushift.kit import KitError  # noqa: E402
from nushift.spice import SpiceError  # noqa: E402

LIMITS = REPO / "signoff" / "nushift.limits.toml"
ADDED = REPO / "signoff" / "nushift.added.limits.toml"
SPEC_FILES = (LIMITS, ADDED)
COPIED = ["cells", "nushift", "signoff", "Makefile"]
FINGER_MAX_UM = 3.0
LENGTH_MIN_UM = 0.13


class SizingError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Bench:
    """A sign-off deck and the figures it prints for each cell, without the cell's prefix."""
    name: str
    deck: Path
    figures: tuple[str, ...]


@dataclasses.dataclass(frozen=True)
class Criterion:
    """One [[spec]] row of the limits file as the sweep judges it."""
    row: str
    bench: str
    figure: str
    bound: str
    limit: float
    head: str
    scale: float = 1.0
    digits: int = 1

    def misses(self, value: float | None) -> bool:
        if value is None:
            return True
        return value > self.limit if self.bound == "max" else value < self.limit


@dataclasses.dataclass(frozen=True)
class Extra:
    """A column of the converter's own special run, shown on the worst row."""
    head: str
    shown: Callable[[dict], str]


@dataclasses.dataclass
class Converter:
    cell: str
    # Columns of the widths text: (label, device); a stack shows one of its devices.
    columns: list[tuple[str, str]]
    # Axis name of a grid -> devices it sizes alike, with the tag naming the row.
    axes: dict[str, tuple[str, list[str]]]
    first: dict
    steps: list[dict]
    benches: list[Bench]
    rows: list[tuple[str, str, str, str, float, int]]
    folder: str
    beside: list[str]
    finger_min_um: float
    special: Callable | None = None
    extras: list[Extra] = dataclasses.field(default_factory=list)
    notes: str = ""
    sizings: dict = dataclasses.field(default_factory=dict)

    @property
    def schematic(self) -> Path:
        return REPO / "cells" / self.cell / f"{self.cell}.spice"

    @property
    def intent(self) -> Path:
        return REPO / "cells" / self.cell / f"{self.cell}.toml"

    @property
    def top(self) -> Path:
        return REPO / "build" / "study" / self.folder

    def setup(self) -> "Converter":
        """The first sizing and every step's grid, less repeated rows."""
        self.sizings = with_steps(self, {"first": dict(self.first)}, self.steps,
                                  self.schematic.read_text(), self.intent.read_text())
        return self


# sizes

def size(value) -> tuple[float, int, float | None]:
    """(width um, fingers, length um or None to keep) of one entry of a sizing."""
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        value = (value,)
    if not isinstance(value, tuple) or not 1 <= len(value) <= 3:
        raise SizingError(f"size {value!r} is not a width, (width, fingers) or (width, fingers, length)")
    width, fingers, length = value + (None, 1, None)[len(value):]
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise SizingError(f"size {value!r}: fingers must be a whole number of at least 1")
    return float(width), fingers, None if length is None else float(length)


def check(device: str, width: float, fingers: int, length: float | None,
          finger_min_um: float = 0.0) -> None:
    finger_nm = width * 1000 / fingers
    if width <= 0:
        raise SizingError(f"{device}: width {width:g} um")
    if finger_nm > FINGER_MAX_UM * 1000 + 1e-6:
        raise SizingError(f"{device}: {width:.2f} um in {fingers} finger(s) is "
                          f"{finger_nm / 1000:.3f} um a finger, over {FINGER_MAX_UM} um")
    if finger_nm < finger_min_um * 1000 - 1e-6:
        raise SizingError(f"{device}: {width:.2f} um in {fingers} finger(s) is "
                          f"{finger_nm / 1000:.3f} um a finger, under {finger_min_um} um")
    if abs(finger_nm - 10 * round(finger_nm / 10)) > 1e-6:
        raise SizingError(f"{device}: a finger of {finger_nm:g} nm is off the 10 nm grid")
    if length is not None:
        if length < LENGTH_MIN_UM - 1e-9:
            raise SizingError(f"{device}: length {length:g} um is under {LENGTH_MIN_UM} um")
        if abs(length * 1000 - 5 * round(length * 200)) > 1e-6:
            raise SizingError(f"{device}: length {length:g} um is off the 5 nm grid")


def stacked(intent: str) -> set[str]:
    """The devices of the intent's [stacks], which have one finger each."""
    try:
        stacks = tomllib.loads(intent).get("stacks", {})
    except tomllib.TOMLDecodeError as err:
        raise SizingError(f"the intent does not read: {err}") from err
    return {device for members in stacks.values() for device in members}


def variant(schematic: str, intent: str, sizes: dict, finger_min_um: float = 0.0) -> tuple[str, str]:
    """The schematic and the intent with the named devices resized. The device lines, the
    schematic's '* fingers:' comments and the intent's [fingers] table are rewritten."""
    in_stack = stacked(intent)
    devices = {}
    for device, value in sizes.items():
        devices[device] = size(value)
        check(device, *devices[device], finger_min_um)
        if device in in_stack and devices[device][1] != 1:
            raise SizingError(f"{device} is in a stack, so it has one finger, not {devices[device][1]}")

    lines = schematic.splitlines()
    found = {}
    for i, line in enumerate(lines):
        words = line.split()
        if words and words[0] in devices:
            if words[0] in found:
                raise SizingError(f"{words[0]} has two device lines in the schematic")
            found[words[0]] = i
    unknown = sorted(set(devices) - set(found))
    if unknown:
        raise SizingError(f"no device {', '.join(unknown)} in the schematic")

    for device, i in found.items():
        width, fingers, length = devices[device]
        line, n = re.subn(r"\bw=\S+", f"w={width:.2f}u", lines[i])
        if length is not None:
            line, m = re.subn(r"\bl=\S+", f"l={length:.2f}u", line)
            n = min(n, m)
        if n != 1:
            raise SizingError(f"{device}: the device line has no single w= and l=")
        lines[i] = line
    for i, line in enumerate(lines):
        if line.startswith("* fingers:"):
            for device, (width, fingers, _) in devices.items():
                line = re.sub(rf"\b{device} \d+ x [\d.]+ um",
                              f"{device} {fingers} x {width / fingers:.2f} um", line)
            lines[i] = line

    head = re.search(r"(?m)^\[fingers\]\s*$", intent)
    if head is None:
        raise SizingError("the intent has no [fingers] table")
    tail = re.search(r"(?m)^\[", intent[head.end():])
    end = head.end() + (tail.start() if tail else len(intent[head.end():]))
    table = intent[head.end():end]
    for device, (_, fingers, _) in devices.items():
        table, n = re.subn(rf"(?m)^{device}[ \t]*=[ \t]*\d+[ \t]*$", f"{device} = {fingers}", table)
        if n != 1 and not (n == 0 and device in in_stack):
            raise SizingError(f"{device}: {n} lines in the intent's [fingers] table, expected 1")
    return "\n".join(lines) + "\n", intent[:head.end()] + table + intent[end:]


def described(schematic: str, intent: str, devices: list[str]) -> dict[str, tuple[float, int, float]]:
    """device -> (width um, fingers, length um), read back from a schematic and intent."""
    fingers = tomllib.loads(intent).get("fingers", {})
    in_stack = stacked(intent)
    out = {}
    for m in re.finditer(r"(?m)^(X\w+) .*\bw=([0-9.]+)u\b.*\bl=([0-9.]+)u\b", schematic):
        count = fingers.get(m.group(1), 1 if m.group(1) in in_stack else 0)
        out[m.group(1)] = (float(m.group(2)), int(count), float(m.group(3)))
    missing = [d for d in devices if d not in out]
    if missing:
        raise SizingError(f"the schematic has no sized line for {', '.join(missing)}")
    return out


def added(sizings: dict, rows: dict) -> dict:
    """sizings followed by rows, less any row sized exactly as an earlier one; a name used
    twice is an error."""
    out = dict(sizings)
    for name, sizing in rows.items():
        if name in out:
            raise SizingError(f"sizing {name} is named twice")
        if sizing not in out.values():
            out[name] = sizing
    return out


def grid(converter: Converter, axes: dict[str, list], base: dict | None = None) -> dict[str, dict]:
    """Every combination of the axes' widths (or (width, length) pairs) over base, the first
    sizing, named by its sizes; a width over one finger gets as few fingers as the finger
    limit allows. An axis sizes every device of its group alike."""
    out = {}
    for values in itertools.product(*axes.values()):
        sizes = dict(converter.first if base is None else base)
        tags = []
        for axis, value in zip(axes, values):
            if axis not in converter.axes:
                raise SizingError(f"{converter.cell}: no axis {axis}")
            tag, members = converter.axes[axis]
            width, length = value if isinstance(value, tuple) else (value, None)
            if length is None:
                length = size(sizes[members[0]])[2] if members[0] in sizes else LENGTH_MIN_UM
                length = LENGTH_MIN_UM if length is None else length
            for device in members:
                sizes[device] = (width, math.ceil(width / FINGER_MAX_UM - 1e-9), length)
            tags.append(f"{tag}-{width:g}" + (f"@{value[1]:g}" if isinstance(value, tuple) else ""))
        out["_".join(tags)] = sizes
    return out


def with_steps(converter: Converter, sizings: dict, steps: list[dict], schematic: str,
               intent: str) -> dict:
    """sizings followed by each step's grid, less any row that sizes every device exactly as
    an earlier row does."""
    devices = [device for _, device in converter.columns]

    def key(sizes):
        return repr(described(*variant(schematic, intent, sizes, converter.finger_min_um), devices))

    out = dict(sizings)
    seen = {key(s) for s in out.values()}
    for axes in steps:
        for name, sizes in grid(converter, axes).items():
            k = key(sizes)
            if k not in seen and name not in out:
                out[name] = sizes
                seen.add(k)
    return out


def widths_text(converter: Converter, sizes: dict[str, tuple[float, int, float]]) -> str:
    """Widths in the order of the columns, fingers after a slash, a length other than
    0.13 um after an at sign: 6.00/2 1.50 2.00 3.00 0.30 0.60@0.26 ..."""
    words = []
    for _, device in converter.columns:
        width, fingers, length = sizes[device]
        word = f"{width:.2f}" + (f"/{fingers}" if fingers > 1 else "")
        if abs(length - LENGTH_MIN_UM) > 1e-9:
            word += f"@{length:.2f}"
        words.append(word)
    return " ".join(words)


# build

def digest(*texts: str) -> str:
    sha = hashlib.sha256()
    for text in texts:
        sha.update(text.encode())
        sha.update(b"\0")
    return sha.hexdigest()


def sources_text(converter: Converter) -> str:
    """Everything of the copied sources that the built netlist can depend on, less the
    cell's schematic and intent, which each variant replaces."""
    parts = []
    for name in COPIED:
        path = REPO / name
        files = [path] if path.is_file() else sorted(p for p in path.rglob("*")
                                                     if p.is_file() and "__pycache__" not in p.parts)
        for f in files:
            if f not in (converter.schematic, converter.intent):
                parts.append(f"{f.relative_to(REPO)}\n{f.read_text()}")
    return "\n".join(parts)


def build(converter: Converter, folder: Path, schematic: str, intent: str, sources: str) -> Path:
    """The extracted netlist of one variant, built in its own copy of the project. A folder
    that already holds the same build is reused, since the layout build is deterministic."""
    cell = converter.cell
    stamp = digest(schematic, intent, sources)
    netlist = folder / "build" / "extracted" / f"{cell}.spice"
    if (folder / "inputs.sha256").is_file() and netlist.is_file() \
            and (folder / "inputs.sha256").read_text().strip() == stamp:
        return netlist
    if folder.exists():
        if converter.top.resolve() not in folder.resolve().parents:
            raise SizingError(f"{folder} is not under {converter.top}: not emptied")
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in COPIED:
        source = REPO / name
        if source.is_dir():
            shutil.copytree(source, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, folder / name)
    (folder / "cells" / cell / f"{cell}.spice").write_text(schematic)
    (folder / "cells" / cell / f"{cell}.toml").write_text(intent)

    # The Makefile's venv rule needs pyproject.toml, which the copy leaves out: make takes
    # the stamp as built and runs the rules with this script's own python.
    command = ["make", "-o", ".venv/installed.stamp", f"PYTHON={sys.executable}",
               f"build/extracted/{cell}.spice"]
    proc = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "build.out").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or not netlist.is_file():
        said = [line for line in (proc.stdout + proc.stderr).splitlines()
                if line.strip() and not line.startswith("make")]
        raise SizingError(f"build failed: {said[-1] if said else 'no output'}")
    (folder / "inputs.sha256").write_text(stamp + "\n")
    return netlist


# benches

def beside_netlists(converter: Converter) -> list[Path]:
    """The committed extracted netlists of the other cells the decks hold."""
    paths = [REPO / "build" / "extracted" / f"{cell}.spice" for cell in converter.beside]
    missing = [str(p.relative_to(REPO)) for p in paths if not p.is_file()]
    if missing:
        raise SizingError(f"{', '.join(missing)} missing: make layouts builds it")
    return paths


def read_bench(log: str, cell: str, bench: Bench) -> dict[str, float | None]:
    """The bench's figures of one cell, its name taken off; a failed measure reads None and
    a figure that was not printed fails."""
    found = spice.figures_or_failed(log, [f"{cell}_{name}" for name in bench.figures])
    return {name: found[f"{cell}_{name}"] for name in bench.figures}


def simulate(converter: Converter, folder: Path, netlist: Path, corners: dict, kit) -> dict:
    """corner -> bench -> figures, and corner -> cell -> bench -> figures for each cell beside
    it in the same runs; one ngspice run at a time."""
    runs = folder / "sim"
    if runs.exists():
        shutil.rmtree(runs)
    runs.mkdir()
    includes = beside_netlists(converter) + [netlist]
    out = {}
    for name, corner in corners.items():
        out[name] = {}
        for bench in converter.benches:
            log = spice.run(runs / name / bench.name,
                            spice.deck(bench.deck.read_text(), corner, kit, includes), kit)
            out[name][bench.name] = read_bench(log, converter.cell, bench)
            for cell in converter.beside:
                out[name].setdefault(cell, {})[bench.name] = read_bench(log, cell, bench)
    return out


def one(converter: Converter, name: str, corners: dict, kit, sources: str) -> dict:
    schematic, intent = variant(converter.schematic.read_text(), converter.intent.read_text(),
                                converter.sizings[name], converter.finger_min_um)
    folder = converter.top / name
    netlist = build(converter, folder, schematic, intent, sources)
    result = {"corners": simulate(converter, folder, netlist, corners, kit),
              "sizes": described(schematic, intent, [d for _, d in converter.columns])}
    if converter.special is not None:
        result["special"] = converter.special(folder, folder / "cells" / converter.cell
                                              / f"{converter.cell}.spice", netlist, kit)
    return result


def run_each(jobs: dict, work: Callable, workers: int) -> dict:
    """key -> work(*arguments) for each job, at most workers at a time; a job that failed
    reads as its error, so that one bad job does not hide the others."""
    if workers < 1:
        raise SizingError("at least one worker is needed")
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        futures = {key: pool.submit(work, *arguments) for key, arguments in jobs.items()}
    out = {}
    for key, future in futures.items():
        try:
            out[key] = future.result()
        except (SizingError, SpiceError, KitError) as err:
            out[key] = err
    return out


# criteria

def criteria(converter: Converter, paths: Path | tuple[Path, ...] = SPEC_FILES) -> list[Criterion]:
    """The converter's rows with their limits from the limits file and the rows added to it."""
    return cell_criteria(converter.cell, converter.rows, paths)


def cell_criteria(cell: str, wanted_rows: list[tuple], paths: Path | tuple[Path, ...] = SPEC_FILES
                  ) -> list[Criterion]:
    """The cell's rows (row, bench, figure, head, scale, digits) with their limits. Each file
    holds a row at most once, on the bench and figure named, with exactly one of max and min;
    the files together hold it at least once. Added rows can only tighten, so where two files
    bound one figure the tighter limit is taken."""
    paths = (paths,) if isinstance(paths, Path) else tuple(paths)
    files = []
    for path in paths:
        try:
            files.append((path, tomllib.loads(path.read_text()).get("spec", [])))
        except (OSError, tomllib.TOMLDecodeError) as err:
            raise SizingError(f"{path}: {err}") from err
    names = ", ".join(str(path) for path in paths)
    out = []
    for row, bench, figure, head, scale, digits in wanted_rows:
        wanted = spec_figure(cell, bench, figure)
        bounds = []
        for path, rows in files:
            found = [r for r in rows if r.get("figure") == wanted]
            if len(found) > 1:
                raise SizingError(f"{path}: {len(found)} [[spec]] rows on {wanted}, expected 1")
            for entry in found:
                kinds = [b for b in ("max", "min") if b in entry]
                if len(kinds) != 1:
                    raise SizingError(f"{path}: row {entry.get('name')} needs exactly one of max "
                                      "and min")
                try:
                    bounds.append((kinds[0], float(entry[kinds[0]])))
                except (TypeError, ValueError) as err:
                    raise SizingError(f"{path}: row {entry.get('name')}: {kinds[0]} is not a "
                                      "number") from err
        if not bounds:
            raise SizingError(f"{names}: 0 [[spec]] rows on {wanted}, expected 1")
        if len({kind for kind, _ in bounds}) != 1:
            raise SizingError(f"{names}: the rows on {wanted} bound it from both sides")
        kind = bounds[0][0]
        limit = (min if kind == "max" else max)(value for _, value in bounds)
        out.append(Criterion(row, bench, figure, kind, limit, head, scale, digits))
    return out


def spec_figure(cell: str, bench: str, figure: str) -> str:
    return f"{bench}.{cell}_{figure}"


def worst(values: dict[str, float | None], greatest: bool = True) -> tuple[str, float | None]:
    """The corner with the greatest (or least) figure; a corner whose measure failed is worse
    than any figure and reads None. The first corner wins a tie."""
    if not values:
        raise SizingError("no corner to pick from")
    for corner, value in values.items():
        if value is None:
            return corner, None
    corner = (max if greatest else min)(values, key=lambda c: values[c])
    return corner, values[corner]


def misses(corners: dict[str, dict], rules: list[Criterion]) -> list[str]:
    """'row at corner' for each corner whose figure is past its limit or failed."""
    out = []
    for corner, benches in corners.items():
        for rule in rules:
            if rule.misses(benches[rule.bench][rule.figure]):
                out.append(f"{rule.row} at {corner}")
    return out


# table

EDGE_COLUMNS = [("rise delay (ns)", "tpd_rise_s", 1e9, 1), ("fall delay (ns)", "tpd_fall_s", 1e9, 1),
                ("rise slew (ns)", "slew_rise_s", 1e9, 3), ("fall slew (ns)", "slew_fall_s", 1e9, 3)]


def number(value: float | None, scale: float, digits: int) -> str:
    return "failed" if value is None else f"{value * scale:.{digits}f}"


def head(converter: Converter, rules: list[Criterion]) -> list[str]:
    return (["sizing", "widths (um)", "corner"] + [h for h, *_ in EDGE_COLUMNS]
            + [r.head for r in rules] + [e.head for e in converter.extras] + ["misses"])


def corner_row(benches: dict, rules: list[Criterion]) -> list[str]:
    edges = benches["edges"]
    return ([number(edges[figure], scale, digits) for _, figure, scale, digits in EDGE_COLUMNS]
            + [number(benches[r.bench][r.figure], r.scale, r.digits) for r in rules])


def rows(converter: Converter, name: str, result: dict, rules: list[Criterion],
         summary: bool = False, beside: bool = False) -> list[list[str]]:
    """One row per corner, then the sizing's worst figure of each row with its corner and the
    special run's figures; in a summary only the last, with the sizing's name and widths.
    With beside, each corner row is followed by the other cells' figures from the same runs."""
    width = len(head(converter, rules))
    if "error" in result:
        return [[name, "", "", f"error: {result['error']}"] + [""] * (width - 4)]
    out = []
    for i, (corner, benches) in enumerate(result["corners"].items()):
        out.append([name if i == 0 else "",
                    widths_text(converter, result["sizes"]) if i == 0 else "", corner]
                   + corner_row(benches, rules) + [""] * (len(converter.extras) + 1))
        if beside and not summary:
            for cell in converter.beside:
                out.append(["", cell, corner] + corner_row(benches[cell], rules)
                           + [""] * (len(converter.extras) + 1))
    picks = []
    for r in rules:
        corner, value = worst({c: b[r.bench][r.figure] for c, b in result["corners"].items()},
                              greatest=r.bound == "max")
        picks.append(f"{number(value, r.scale, r.digits)} ({corner})")
    missed = misses(result["corners"], rules)
    out.append(["", "", "worst"] + [""] * len(EDGE_COLUMNS) + picks
               + [e.shown(result.get("special", {})) for e in converter.extras]
               + [str(len(missed)) if missed else "none"])
    if summary:
        return [out[0][:2] + out[-1][2:]]
    return out


def markdown(head_row: list[str], body: list[list[str]]) -> str:
    lines = ["| " + " | ".join(head_row) + " |", "|" + "---|" * len(head_row)]
    return "\n".join(lines + ["| " + " | ".join(row) + " |" for row in body])


def table(converter: Converter, results: dict[str, dict], rules: list[Criterion],
          summary: bool = False, beside: bool = False) -> str:
    body = [row for name, result in results.items()
            for row in rows(converter, name, result, rules, summary, beside)]
    return markdown(head(converter, rules), body)


# schematic sweeps

# The limits file gets the slow-NMOS, fast-PMOS corner only with the next issue, so the
# schematic studies carry their own.
SF_NAME = "sf_m40C_1v32_vddl0v25"
SF = {"process": "sf", "temp": -40.0, "vdd": 1.32, "vddl": 0.25}
LOAD = "5f"
PERIOD_S = 1e-6

FAST_FIGURES = ["energy_fj", "tpd_rise_1mhz_s", "tpd_fall_1mhz_s", "out_max_hi_v", "out_min_hi_v",
                "out_max_lo_v", "out_min_lo_v", "y_max_v", "y_min_v", "static_low_nw",
                "static_high_nw"]
SLOW_FIGURES = ["tpd_rise_s", "tpd_fall_s", "slew_rise_s", "slew_fall_s", "out_high_slow_v",
                "out_low_slow_v"]

# The edge bench's tolerances with abstol at 1e-14 A, still a hundredth of a cell's leakage
# at ss, -40 C. With 1e-15 A several 1 MHz runs at ss, -40 C, 0.5 V stopped on "timestep too
# small" at an edge of IN.
TOLERANCES = ".option reltol=1e-4 trtol=1 chgtol=1e-18 abstol=1e-14"

CHECKED_RUN = """\
let points = 0
let points = length(time)
if points = 0
  echo "error: the transient did not run"
  quit 1
end
let last = time[points - 1]
if last < {end:g} * (1 - 1e-6)
  echo "error: the transient ended at $&last s, before {end:g} s"
  quit 1
end
"""


def study_corners(names: list[str], periods: dict, limits: Path = LIMITS) -> dict[str, dict]:
    """name -> corner of the limits file, or the studies' slow-NMOS, fast-PMOS corner; each
    needs a slow-input period."""
    try:
        known = dict(spice.corners(limits))
    except SpiceError as err:
        raise SizingError(str(err)) from err
    known[SF_NAME] = dict(SF)
    unknown = [n for n in names if n not in known]
    if unknown:
        raise SizingError(f"no corner {', '.join(unknown)} in {limits} or the study")
    for name in names:
        if name not in periods:
            raise SizingError(f"corner {name} has no slow-input period")
    return {n: known[n] for n in names}


def check_tags(cells: dict[str, str]) -> None:
    if not cells:
        raise SizingError("no cell in the run")
    for tag, cell in cells.items():
        if not re.fullmatch(r"[a-z][a-z0-9]*", tag) or not re.fullmatch(r"\w+", cell):
            raise SizingError(f"cell tag {tag!r} or cell {cell!r} is not a plain name")


def instances(tag: str, cell: str) -> str:
    """The cell three times with its own supplies: pulsed at 1 MHz, IN held low, IN held high."""
    return f"""\
X{tag} in out_{tag} vddh_{tag} vddl_{tag} 0 {cell}
CL{tag} out_{tag} 0 {LOAD}
VDDH_{tag} vddh_{tag} 0 {{vdd}}
VDDL_{tag} vddl_{tag} 0 {{vddl}}
X{tag}_LOW 0 out_low_{tag} vddh_low_{tag} vddl_low_{tag} 0 {cell}
VDDH_LOW_{tag} vddh_low_{tag} 0 {{vdd}}
VDDL_LOW_{tag} vddl_low_{tag} 0 {{vddl}}
X{tag}_HIGH in_high out_high_{tag} vddh_high_{tag} vddl_high_{tag} 0 {cell}
VDDH_HIGH_{tag} vddh_high_{tag} 0 {{vdd}}
VDDL_HIGH_{tag} vddl_high_{tag} 0 {{vddl}}
"""


def fast_measures(tag: str) -> str:
    """Charge per period, delays, OUT's and y's extremes in each half of the second period."""
    return f"""\
.meas tran q_vddh_{tag} INTEG par('-i(vddh_{tag})') FROM={{t0}} TO={{t0+period}}
.meas tran q_vddl_{tag} INTEG par('-i(vddl_{tag})') FROM={{t0}} TO={{t0+period}}
.meas tran energy_fj_{tag} PARAM='1e15*(vdd*q_vddh_{tag}+vddl*q_vddl_{tag})'
.meas tran tpd_rise_1mhz_s_{tag} TRIG v(in) VAL={{vddl/2}} RISE=1 TD={{t0}} TARG v(out_{tag}) VAL={{vdd/2}} RISE=1 TD={{t0}}
.meas tran tpd_fall_1mhz_s_{tag} TRIG v(in) VAL={{vddl/2}} FALL=1 TD={{t0+period/2}} TARG v(out_{tag}) VAL={{vdd/2}} FALL=1 TD={{t0+period/2}}
.meas tran out_max_hi_v_{tag} MAX v(out_{tag}) FROM={{t0}} TO={{t0+period/2}}
.meas tran out_min_hi_v_{tag} MIN v(out_{tag}) FROM={{t0}} TO={{t0+period/2}}
.meas tran out_max_lo_v_{tag} MAX v(out_{tag}) FROM={{t0+period/2}} TO={{t0+period}}
.meas tran out_min_lo_v_{tag} MIN v(out_{tag}) FROM={{t0+period/2}} TO={{t0+period}}
.meas tran y_max_v_{tag} MAX v(x{tag}.y) FROM={{t0}} TO={{t0+period/2}}
.meas tran y_min_v_{tag} MIN v(x{tag}.y) FROM={{t0+period/2}} TO={{t0+period}}
"""


def static_lines(tag: str) -> str:
    """Power with IN held low and high, from VDDH and VDDL together, in nW."""
    return f"""\
let p_low = -1e9 * (vdd_v * i(vddh_low_{tag}) + vddl_v * i(vddl_low_{tag}))
let p_high = -1e9 * (vdd_v * i(vddh_high_{tag}) + vddl_v * i(vddl_high_{tag}))
echo "static_low_nw_{tag} = $&p_low"
echo "static_high_nw_{tag} = $&p_high"
"""


def fast_bench(cells: dict[str, str]) -> str:
    """1 MHz, 1 ns edges, the second period measured; static power from an op first.
    cells: tag -> cell, each tag naming the cell's nodes and figures."""
    check_tags(cells)
    first = next(iter(cells))
    text = ["nushift schematic sizing bench: energy per 1 MHz cycle, swing, delays and static power",
            ".param period=1u tr=1n td=10n t0={td+period}",
            "VIN in 0 PULSE(0 {vddl} {td} {tr} {tr} {period/2-tr} {period})",
            "VIN_HIGH in_high 0 {vddl}"]
    for tag, cell in cells.items():
        text.append(instances(tag, cell))
        text.append(fast_measures(tag))
    text += [TOLERANCES, ".tran 1n {t0+period} 0 1n", ".control", "op",
             "let solved = 0", "let solved = length(v(in_high))",
             "if solved = 0", '  echo "error: no operating point"', "  quit 1", "end",
             f"let vdd_v = v(vddh_low_{first})", f"let vddl_v = v(vddl_low_{first})"]
    for tag in cells:
        text.append(static_lines(tag))
    text += ["run", CHECKED_RUN.format(end=10e-9 + 2 * PERIOD_S), "quit", ".endc", ".end"]
    return "\n".join(text) + "\n"


def slow_bench(cells: dict[str, str], period: float, step: float, load: str = LOAD) -> str:
    """A slow pulse, 10 ns edges; delays, OUT's slews and OUT's extremes in each half of the
    second period."""
    check_tags(cells)
    text = ["nushift schematic sizing bench: delays and slews with a slow input",
            f".param period={period:g} tr=10n t0={{period/40+period}}",
            "VIN in 0 PULSE(0 {vddl} {period/40} {tr} {tr} {period/2-tr} {period})"]
    for tag, cell in cells.items():
        text += [f"X{tag} in out_{tag} vddh_{tag} vddl_{tag} 0 {cell}", f"CL{tag} out_{tag} 0 {load}",
                 f"VDDH_{tag} vddh_{tag} 0 {{vdd}}", f"VDDL_{tag} vddl_{tag} 0 {{vddl}}",
                 f".meas tran tpd_rise_s_{tag} TRIG v(in) VAL={{vddl/2}} RISE=1 TD={{t0}} "
                 f"TARG v(out_{tag}) VAL={{vdd/2}} RISE=1 TD={{t0}}",
                 f".meas tran tpd_fall_s_{tag} TRIG v(in) VAL={{vddl/2}} FALL=1 TD={{t0+period/2}} "
                 f"TARG v(out_{tag}) VAL={{vdd/2}} FALL=1 TD={{t0+period/2}}",
                 f".meas tran slew_rise_s_{tag} TRIG v(out_{tag}) VAL={{0.1*vdd}} RISE=1 TD={{t0}} "
                 f"TARG v(out_{tag}) VAL={{0.9*vdd}} RISE=1 TD={{t0}}",
                 f".meas tran slew_fall_s_{tag} TRIG v(out_{tag}) VAL={{0.9*vdd}} FALL=1 "
                 f"TD={{t0+period/2}} TARG v(out_{tag}) VAL={{0.1*vdd}} FALL=1 TD={{t0+period/2}}",
                 f".meas tran out_high_slow_v_{tag} MAX v(out_{tag}) FROM={{t0}} TO={{t0+period/2}}",
                 f".meas tran out_low_slow_v_{tag} MIN v(out_{tag}) FROM={{t0+period/2}} "
                 "TO={t0+period}"]
    end = period / 40 + 2 * period
    text += [TOLERANCES, f".tran {step:g} {end:g} 0 {step:g}", ".control", "run",
             CHECKED_RUN.format(end=end), "quit", ".endc", ".end"]
    return "\n".join(text) + "\n"


def split(found: dict[str, float | None], names: list[str], tags: list[str]) -> dict[str, dict]:
    """name_tag -> {tag: {name: value}}."""
    return {tag: {name: found[f"{name}_{tag}"] for name in names} for tag in tags}


def follows(f: dict, vdd: float, half_s: float = PERIOD_S / 2) -> bool:
    """OUT passes 10 % and 90 % of VDDH in each half period at 1 MHz, and each delay is
    measured and shorter than the half period."""
    delays = [f["tpd_rise_1mhz_s"], f["tpd_fall_1mhz_s"]]
    if None in delays or any(d >= half_s for d in delays):
        return False
    low, high = 0.1 * vdd, 0.9 * vdd
    return (f["out_min_hi_v"] < low and f["out_max_hi_v"] > high
            and f["out_max_lo_v"] > high and f["out_min_lo_v"] < low)


def converts(f: dict, vdd: float) -> bool:
    """OUT passes 90 % of VDDH while IN is high and 10 % while IN is low, in the second period
    of the slow run."""
    return f["out_high_slow_v"] > 0.9 * vdd and f["out_low_slow_v"] < 0.1 * vdd


def read_fast(log: str, tags: list[str]) -> dict[str, dict]:
    """tag -> the 1 MHz run's figures. Energy, extremes and static power must be measured; a
    delay that did not trigger reads None."""
    found = spice.figures_or_failed(log, [f"{n}_{t}" for t in tags for n in FAST_FIGURES])
    for tag in tags:
        for name in FAST_FIGURES:
            if not name.startswith("tpd") and found[f"{name}_{tag}"] is None:
                raise SizingError(f"measure {name}_{tag} failed")
        if found[f"energy_fj_{tag}"] <= 0:
            raise SizingError(f"energy_fj_{tag} is {found[f'energy_fj_{tag}']:g}: no energy drawn")
    return split(found, FAST_FIGURES, tags)


def read_slow(log: str, tags: list[str]) -> dict[str, dict]:
    """tag -> the slow run's figures; OUT's extremes must be measured, a delay or slew that
    did not trigger reads None."""
    found = spice.figures_or_failed(log, [f"{n}_{t}" for t in tags for n in SLOW_FIGURES])
    for tag in tags:
        for name in ("out_high_slow_v", "out_low_slow_v"):
            if found[f"{name}_{tag}"] is None:
                raise SizingError(f"measure {name}_{tag} failed")
    return split(found, SLOW_FIGURES, tags)


def mismatch_pct(a: float | None, b: float | None) -> float | None:
    """|a - b| over their mean, in percent; None if either failed."""
    if a is None or b is None:
        return None
    if a + b <= 0:
        raise SizingError(f"edges of {a:g} and {b:g} s have no mean")
    return 100 * abs(a - b) / (0.5 * (a + b))


def bench_figures(f: dict, vdd: float) -> dict[str, dict]:
    """One cell's schematic figures under the sign-off benches' names, so the limits file's
    rows apply: edges from the slow run, energy and swing from the 1 MHz run, static power
    from its operating point."""
    return {"edges": {"tpd_rise_s": f["tpd_rise_s"], "tpd_fall_s": f["tpd_fall_s"],
                      "slew_rise_s": f["slew_rise_s"], "slew_fall_s": f["slew_fall_s"],
                      "delay_mismatch_pct": mismatch_pct(f["tpd_rise_s"], f["tpd_fall_s"]),
                      "slew_mismatch_pct": mismatch_pct(f["slew_rise_s"], f["slew_fall_s"])},
            "energy": {"energy_per_cycle_fj": f["energy_fj"],
                       "swing_high_pct": 100 * min(f["out_max_hi_v"], f["out_max_lo_v"]) / vdd,
                       "swing_low_pct": 100 - 100 * max(f["out_min_hi_v"], f["out_min_lo_v"]) / vdd},
            "static": {"static_power_in_low_nw": f["static_low_nw"],
                       "static_power_in_high_nw": f["static_high_nw"]}}


def schematic_jobs(folder: Path, cells: dict[str, str], includes: list[Path], corners: dict,
                   periods: dict, kit) -> dict:
    """(corner, 'fast' or 'slow') -> (run folder, deck) for the cells, all in each run."""
    jobs = {}
    for name, corner in corners.items():
        period, step = periods[name]
        jobs[name, "fast"] = (folder / name / "fast",
                              spice.deck(fast_bench(cells), corner, kit, includes))
        jobs[name, "slow"] = (folder / name / "slow",
                              spice.deck(slow_bench(cells, period, step), corner, kit, includes))
    return jobs


def run_decks(jobs: dict, kit, workers: int) -> dict:
    """key -> log of each (folder, deck) job, at most workers runs at a time; a failed run
    reads as its error, so that one bad run does not hide the others."""
    return run_each({key: (folder, text, kit) for key, (folder, text) in jobs.items()},
                    spice.run, workers)


def schematic_figures(logs: dict, corners: dict, tags: list[str]) -> dict:
    """corner -> tag -> the fast and slow runs' figures with 'follows' and 'converts'; a run
    that failed raises its error."""
    out = {}
    for name, corner in corners.items():
        fast, slow = logs[name, "fast"], logs[name, "slow"]
        for log in (fast, slow):
            if isinstance(log, Exception):
                raise log
        figures = read_fast(fast, tags)
        for tag, values in read_slow(slow, tags).items():
            figures[tag].update(values)
        for tag in tags:
            figures[tag]["follows"] = follows(figures[tag], corner["vdd"])
            figures[tag]["converts"] = converts(figures[tag], corner["vdd"])
        out[name] = figures
    return out


def schematic_results(jobs: dict, names: list[str], corners: dict, tags: list[str], kit,
                      workers: int) -> dict:
    """Run jobs keyed (name, corner, 'fast' or 'slow'); name -> corner -> tag -> figures, and a
    name whose run failed holds 'error', so that one bad sizing does not hide the others."""
    logs = run_decks(jobs, kit, workers)
    results = {}
    for name in names:
        try:
            mine = {key[1:]: log for key, log in logs.items() if key[0] == name}
            results[name] = schematic_figures(mine, corners, tags)
        except (SizingError, SpiceError) as err:
            results[name] = {"error": str(err)}
    return results


def emptied(folder: Path, top: Path) -> None:
    """folder, new and empty; it must lie under top."""
    if folder.exists():
        if top.resolve() not in folder.resolve().parents:
            raise SizingError(f"{folder} is not under {top}: not emptied")
        shutil.rmtree(folder)
    folder.mkdir(parents=True)


def main(converter: Converter, argv: list[str] | None, command: str) -> int:
    argv = sys.argv[1:] if argv is None else argv
    ap = argparse.ArgumentParser(prog=command, description=f"Sizing sweep of {converter.cell} "
                                 "on its extracted netlist, at every corner of the limits file")
    ap.add_argument("--sizings", nargs="+", choices=list(converter.sizings), default=list(converter.sizings))
    ap.add_argument("--corners", nargs="+", help="corners of the limits file (default: every one)")
    ap.add_argument("--jobs", type=int, default=3, help="sizings built and simulated at a time")
    ap.add_argument("--summary", action="store_true", help="only each sizing's worst row")
    ap.add_argument("--beside", action="store_true",
                    help="after each corner, the figures of the committed cells beside it")
    args = ap.parse_args(argv)

    try:
        kit = kitmod.load()
        corners = spice.corners(LIMITS)
        if args.corners:
            unknown = [c for c in args.corners if c not in corners]
            if unknown:
                raise SizingError(f"{LIMITS}: no corner {', '.join(unknown)}")
            corners = {c: corners[c] for c in corners if c in args.corners}
        rules = criteria(converter)
        if shutil.which("signoff") is None:
            raise SizingError("signoff is not on PATH")
        if args.jobs < 1:
            raise SizingError("--jobs must be at least 1")
        beside_netlists(converter)
        sources = sources_text(converter)
    except (SizingError, SpiceError, KitError) as err:
        print(f"{converter.cell} sizing: {err}", file=sys.stderr)
        return 1

    jobs = {name: (converter, name, corners, kit, sources) for name in args.sizings}
    results = {name: {"error": str(found)} if isinstance(found, Exception) else found
               for name, found in run_each(jobs, one, args.jobs).items()}

    print(f"command: {command} {' '.join(argv)}".rstrip())
    print(f"widths in the order {' '.join(label for label, _ in converter.columns)}; /N fingers, "
          f"@L a length other than {LENGTH_MIN_UM} um. Benches: "
          f"{', '.join(str(b.deck.relative_to(REPO)) for b in converter.benches)} with "
          f"{', '.join(converter.beside)} beside, extracted. misses: corners past a row of "
          f"{' and '.join(str(f.relative_to(REPO)) for f in SPEC_FILES)} ({', '.join(f'{r.row} {r.bound} {r.limit:g}' for r in rules)})")
    if converter.notes:
        print(converter.notes)
    print()
    print(table(converter, results, rules, args.summary, args.beside))
    failed = [name for name, result in results.items() if "error" in result]
    if failed:
        print(f"\n{converter.cell} sizing: no figures for {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0
