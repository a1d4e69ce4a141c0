"""Sizing sweep of nu_lc_tcm on its extracted netlist, at every corner of the limits file.

    python benches/tcm_sizing.py                                  # every sizing of SIZINGS
    python benches/tcm_sizing.py --sizings first p3-0.6 --corners tt_025C_1v20_vddl0v25

Each sizing is built in its own copy of the project under build/study/tcm_sizing/SIZING
(layout, then signoff extract) and simulated there. Needs PDK_ROOT and signoff on PATH.
"""
import argparse
import concurrent.futures
import hashlib
import itertools
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))
sys.path.insert(0, str(REPO / "benches"))

import tcm_parasitics  # noqa: E402
from nushift import kit as kitmod  # noqa: E402
from nushift import spice  # noqa: E402
from nushift.kit import KitError  # noqa: E402
from nushift.spice import SpiceError  # noqa: E402

CELL = "nu_lc_tcm"
SCHEMATIC = REPO / "cells" / CELL / f"{CELL}.spice"
INTENT = REPO / "cells" / CELL / f"{CELL}.toml"
LIMITS = REPO / "signoff" / "nushift.limits.toml"
EDGES = REPO / "benches" / "edges.sp"
TOP = REPO / "build" / "study" / "tcm_sizing"
COPIED = ["cells", "nushift", "signoff", "Makefile"]
ENERGY_CORNER = "tt_025C_1v20_vddl0v25"
HALF_PERIOD_S = 0.5e-6

TAGS = {"XMPI": "pi", "XMNI": "ni", "XMN1": "n1", "XMN2": "n2", "XMP1": "p1", "XMP2": "p2",
        "XMN3": "n3", "XMP3": "p3", "XMN4": "n4", "XMP4": "p4"}
DEVICES = ["XMPI", "XMNI", "XMN1", "XMN2", "XMP1", "XMP2", "XMN3", "XMP3", "XMN4", "XMP4"]
FINGER_MAX_UM = 3.0
LENGTH_MIN_UM = 0.13
EDGE_FIGURES = ["tpd_rise_s", "tpd_fall_s", "slew_rise_s", "slew_fall_s",
                "delay_mismatch_pct", "slew_mismatch_pct"]
SWING_FIGURES = ["out_ext_min_hi_v", "out_ext_max_hi_v", "out_ext_min_lo_v", "out_ext_max_lo_v"]

# OUT's least and greatest value in each half of the measured period: IN is high from
# t0 + 10 ns to t0 + 510 ns, and the run ends at t0 + period.
SWING_MEASURES = """\
.meas tran out_ext_min_hi_v MIN v(out_ext) FROM={t0+10n} TO={t0+period/2+10n}
.meas tran out_ext_max_hi_v MAX v(out_ext) FROM={t0+10n} TO={t0+period/2+10n}
.meas tran out_ext_min_lo_v MIN v(out_ext) FROM={t0+period/2+10n} TO={t0+period}
.meas tran out_ext_max_lo_v MAX v(out_ext) FROM={t0+period/2+10n} TO={t0+period}
"""


class SizingError(Exception):
    pass


def grid(axes: dict[str, list], base: dict | None = None) -> dict[str, dict]:
    """Every combination of the axes' widths (or (width, length) pairs) over base, the first
    sizing, named by its sizes; a width over one finger gets as few fingers as the finger
    limit allows."""
    out = {}
    for values in itertools.product(*axes.values()):
        sizes = dict(FIRST if base is None else base)
        tags = []
        for device, value in zip(axes, values):
            width, length = value if isinstance(value, tuple) else (value, LENGTH_MIN_UM)
            sizes[device] = (width, math.ceil(width / FINGER_MAX_UM - 1e-9), length)
            tags.append(f"{TAGS[device]}-{width:g}" + (f"@{length:g}" if isinstance(value, tuple) else ""))
        out["_".join(tags)] = sizes
    return out


# sizing: {device: width in um, or (width, fingers) or (width, fingers, length)}. Every row
# starts from the first sizing, whatever the committed schematic holds.
FIRST = {"XMPI": (6.0, 2, 0.13), "XMNI": (1.5, 1, 0.13), "XMN1": (2.0, 1, 0.13),
         "XMN2": (3.0, 1, 0.13), "XMP1": (0.3, 1, 0.13), "XMP2": (0.6, 1, 0.13),
         "XMN3": (0.3, 1, 0.13), "XMP3": (0.3, 1, 0.13), "XMN4": (0.74, 1, 0.13),
         "XMP4": (1.12, 1, 0.13)}
SIZINGS = {"first": dict(FIRST)}

# one device at a time
STEPS = [{"XMP3": [0.45, 0.6, 0.9]}, {"XMN3": [0.15]}, {"XMN2": [4.5]}, {"XMPI": [9.0]},
         {"XMP2": [0.45]}, {"XMNI": [1.0]}, {"XMN1": [1.5]}]

# the input inverter with the stages it drives
STEPS += [{"XMPI": [9.0], "XMNI": [1.0, 1.2]},
          {"XMPI": [9.0], "XMNI": [1.0], "XMP3": [0.45]},
          {"XMPI": [9.0], "XMNI": [1.0], "XMN2": [4.5], "XMP3": [0.3, 0.45]},
          {"XMPI": [9.0], "XMNI": [1.2], "XMP2": [0.45], "XMP3": [0.45]},
          {"XMPI": [12.0], "XMNI": [1.0], "XMP3": [0.3, 0.45]},
          {"XMPI": [12.0], "XMNI": [1.0], "XMN2": [4.5], "XMP3": [0.45]}]

# the core's grid, then a finer one around its best rows with the mirror's reference XMN1
STEPS += [{"XMPI": [6.0, 9.0], "XMNI": [1.0, 1.5], "XMN2": [3.0, 4.5, 6.0], "XMP2": [0.45, 0.6],
           "XMP3": [0.3, 0.45]},
          {"XMPI": [9.0], "XMNI": [1.2, 1.5], "XMN1": [1.5, 2.0, 2.5], "XMN2": [3.0, 3.6],
           "XMP2": [0.45], "XMP3": [0.38, 0.45]},
          {"XMPI": [9.0], "XMNI": [1.35, 1.5], "XMN1": [2.0, 2.25], "XMN2": [3.6, 4.2],
           "XMP2": [0.45], "XMP3": [0.45]}]

# longer input devices: a higher threshold slows them most where VDDL is near it (cold, 0.5 V)
STEPS += [{"XMPI": [9.0], "XMNI": [(1.5, 0.18), (2.0, 0.26)], "XMN1": [2.0, (2.0, 0.18), (2.5, 0.26)],
           "XMN2": [3.6], "XMP2": [0.45], "XMP3": [0.45]},
          {"XMPI": [(6.0, 0.18), (6.0, 0.26), (9.0, 0.18), (9.0, 0.26)], "XMNI": [1.5],
           "XMN1": [2.0], "XMN2": [3.6, (1.5, 0.18)], "XMP2": [0.45], "XMP3": [0.45]},
          {"XMPI": [(6.0, 0.18), (7.5, 0.18)], "XMNI": [1.5, (0.5, 0.18), (0.8, 0.18)],
           "XMN1": [2.0, (0.6, 0.18)], "XMN2": [3.6], "XMP2": [0.45], "XMP3": [0.45]}]


# variants

def size(value) -> tuple[float, int, float | None]:
    """(width um, fingers, length um or None to keep) of one entry of SIZINGS."""
    if isinstance(value, (int, float)):
        value = (value,)
    if not isinstance(value, tuple) or not 1 <= len(value) <= 3:
        raise SizingError(f"size {value!r} is not a width, (width, fingers) or (width, fingers, length)")
    width, fingers, length = value + (None, 1, None)[len(value):]
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise SizingError(f"size {value!r}: fingers must be a whole number of at least 1")
    return float(width), fingers, None if length is None else float(length)


def check(device: str, width: float, fingers: int, length: float | None) -> None:
    finger_nm = width * 1000 / fingers
    if width <= 0:
        raise SizingError(f"{device}: width {width:g} um")
    if finger_nm > FINGER_MAX_UM * 1000 + 1e-6:
        raise SizingError(f"{device}: {width:.2f} um in {fingers} finger(s) is "
                          f"{finger_nm / 1000:.3f} um a finger, over {FINGER_MAX_UM} um")
    if abs(finger_nm - 10 * round(finger_nm / 10)) > 1e-6:
        raise SizingError(f"{device}: a finger of {finger_nm:g} nm is off the 10 nm grid")
    if length is not None and length < LENGTH_MIN_UM - 1e-9:
        raise SizingError(f"{device}: length {length:g} um is under {LENGTH_MIN_UM} um")


def variant(schematic: str, intent: str, sizes: dict) -> tuple[str, str]:
    """The schematic and the intent with the named devices resized. The device lines, the
    schematic's '* fingers:' comments and the intent's [fingers] table are rewritten."""
    devices = {}
    for device, value in sizes.items():
        devices[device] = size(value)
        check(device, *devices[device])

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
        if n != 1:
            raise SizingError(f"{device}: {n} lines in the intent's [fingers] table, expected 1")
    return "\n".join(lines) + "\n", intent[:head.end()] + table + intent[end:]


def described(schematic: str, intent: str) -> dict[str, tuple[float, int, float]]:
    """device -> (width um, fingers, length um), read back from a schematic and intent."""
    fingers = tomllib.loads(intent).get("fingers", {})
    out = {}
    for m in re.finditer(r"(?m)^(X\w+) .*\bw=([0-9.]+)u\b.*\bl=([0-9.]+)u\b", schematic):
        out[m.group(1)] = (float(m.group(2)), int(fingers.get(m.group(1), 0)), float(m.group(3)))
    missing = [d for d in DEVICES if d not in out]
    if missing:
        raise SizingError(f"the schematic has no sized line for {', '.join(missing)}")
    return out


def with_steps(sizings: dict, steps: list[dict], schematic: str, intent: str) -> dict:
    """sizings followed by each step's grid, less any row that sizes every device exactly as
    an earlier row does."""
    out = dict(sizings)
    seen = {repr(described(*variant(schematic, intent, s))) for s in out.values()}
    for axes in steps:
        for name, sizes in grid(axes).items():
            key = repr(described(*variant(schematic, intent, sizes)))
            if key not in seen and name not in out:
                out[name] = sizes
                seen.add(key)
    return out


SIZINGS = with_steps(SIZINGS, STEPS, SCHEMATIC.read_text(), INTENT.read_text())


def widths_text(sizes: dict[str, tuple[float, int, float]]) -> str:
    """Widths in the order of DEVICES, fingers after a slash, a length other than 0.13 um
    after an at sign: 6.00/2 1.50 2.00 3.00 0.30 0.60@0.26 ..."""
    words = []
    for device in DEVICES:
        width, fingers, length = sizes[device]
        word = f"{width:.2f}" + (f"/{fingers}" if fingers > 1 else "")
        if abs(length - LENGTH_MIN_UM) > 1e-9:
            word += f"@{length:.2f}"
        words.append(word)
    return " ".join(words)


# build and runs

def digest(*texts: str) -> str:
    sha = hashlib.sha256()
    for text in texts:
        sha.update(text.encode())
        sha.update(b"\0")
    return sha.hexdigest()


def sources_text() -> str:
    """Everything of the copied sources that the built netlist can depend on, less the
    cell's schematic and intent, which each variant replaces."""
    parts = []
    for name in COPIED:
        path = REPO / name
        files = [path] if path.is_file() else sorted(p for p in path.rglob("*")
                                                     if p.is_file() and "__pycache__" not in p.parts)
        for f in files:
            if f not in (SCHEMATIC, INTENT):
                parts.append(f"{f.relative_to(REPO)}\n{f.read_text()}")
    return "\n".join(parts)


def build(folder: Path, schematic: str, intent: str, sources: str) -> Path:
    """The extracted netlist of one variant, built in its own copy of the project. A folder
    that already holds the same build is reused, since the layout build is deterministic."""
    stamp = digest(schematic, intent, sources)
    netlist = folder / "build" / "extracted" / f"{CELL}.spice"
    if (folder / "inputs.sha256").is_file() and netlist.is_file() \
            and (folder / "inputs.sha256").read_text().strip() == stamp:
        return netlist
    if folder.exists():
        if TOP.resolve() not in folder.resolve().parents:
            raise SizingError(f"{folder} is not under {TOP}: not emptied")
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in COPIED:
        source = REPO / name
        if source.is_dir():
            shutil.copytree(source, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, folder / name)
    (folder / "cells" / CELL / f"{CELL}.spice").write_text(schematic)
    (folder / "cells" / CELL / f"{CELL}.toml").write_text(intent)

    # The Makefile's venv rule needs pyproject.toml, which the copy leaves out: make takes
    # the stamp as built and runs the rules with this script's own python.
    command = ["make", "-o", ".venv/installed.stamp", f"PYTHON={sys.executable}",
               f"build/extracted/{CELL}.spice"]
    proc = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "build.out").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or not netlist.is_file():
        said = [line for line in (proc.stdout + proc.stderr).splitlines()
                if line.strip() and not line.startswith("make")]
        raise SizingError(f"build failed: {said[-1] if said else 'no output'}")
    (folder / "inputs.sha256").write_text(stamp + "\n")
    return netlist


def energy_deck() -> str:
    """The parasitics bench with OUT's least and greatest value in each half period."""
    text = tcm_parasitics.bench_text()
    if not re.search(r"(?m)^\.param period=1u ", text):
        raise SizingError(f"{tcm_parasitics.BENCH}: the 1 MHz verdict needs '.param period=1u'")
    text, n = re.subn(r"(?m)^\.control$", SWING_MEASURES + ".control", text)
    if n != 1:
        raise SizingError(f"{tcm_parasitics.BENCH}: {n} lines '.control', expected 1")
    return text


def follows(figures: dict, vdd: float, half_s: float) -> bool:
    """OUT passes 10 % and 90 % of VDDH in each half period at 1 MHz, and each delay is
    measured and shorter than the half period."""
    delays = [figures["tpd_rise_ext_s"], figures["tpd_fall_ext_s"]]
    if None in delays or any(d >= half_s for d in delays):
        return False
    low, high = 0.1 * vdd, 0.9 * vdd
    return (figures["out_ext_min_hi_v"] < low and figures["out_ext_max_hi_v"] > high
            and figures["out_ext_max_lo_v"] > high and figures["out_ext_min_lo_v"] < low)


def one_mhz(folder: Path, schematic: Path, netlist: Path, corner: dict, kit) -> dict:
    """The 1 MHz run of the schematic and the extracted netlist in folder, with OUT's verdict."""
    folder.mkdir(parents=True)
    renamed = folder / f"{tcm_parasitics.RENAMED}.spice"
    renamed.write_text(tcm_parasitics.renamed_schematic(schematic.read_text()))
    log = spice.run(folder / "run", spice.deck(energy_deck(), corner, kit, [renamed, netlist]), kit)
    figures = spice.figures_or_failed(log, tcm_parasitics.FIGURES + SWING_FIGURES)
    for name in ("energy_sch_j", "energy_ext_j", *SWING_FIGURES):
        if figures[name] is None:
            raise SizingError(f"measure {name} failed, see {folder}/run/run.log")
    for name in ("energy_sch_j", "energy_ext_j"):
        if figures[name] <= 0:
            raise SizingError(f"{name} is {figures[name]:g}: no energy drawn, see {folder}/run")
    figures["follows"] = follows(figures, corner["vdd"], HALF_PERIOD_S)
    return figures


def simulate(folder: Path, schematic: Path, netlist: Path, corners: dict, kit) -> dict:
    """Edge figures at each corner, then the 1 MHz run at ENERGY_CORNER; one ngspice at a time."""
    runs = folder / "sim"
    if runs.exists():
        shutil.rmtree(runs)
    runs.mkdir()
    edges = EDGES.read_text()
    out = {"edges": {}}
    for name, corner in corners.items():
        log = spice.run(runs / name, spice.deck(edges, corner, kit, [netlist]), kit)
        out["edges"][name] = spice.figures_or_failed(log, EDGE_FIGURES)
    corner = spice.corners(LIMITS)[ENERGY_CORNER]
    out["energy"] = one_mhz(runs / "energy", schematic, netlist, corner, kit)
    return out


def one(name: str, corners: dict, kit, sources: str) -> dict:
    schematic, intent = variant(SCHEMATIC.read_text(), INTENT.read_text(), SIZINGS[name])
    folder = TOP / name
    netlist = build(folder, schematic, intent, sources)
    result = simulate(folder, folder / "cells" / CELL / f"{CELL}.spice", netlist, corners, kit)
    result["sizes"] = described(schematic, intent)
    return result


# table

def worst(values: dict[str, float | None]) -> tuple[str, float | None]:
    """The corner with the greatest figure; a corner whose measure failed is worse than any
    figure and reads None. The first corner wins a tie."""
    if not values:
        raise SizingError("no corner to pick from")
    for corner, value in values.items():
        if value is None:
            return corner, None
    corner = max(values, key=lambda c: values[c])
    return corner, values[corner]


def misses(edges: dict[str, dict], limits: dict[str, float]) -> list[str]:
    """'figure at corner' for each corner whose mismatch is over its limit or failed."""
    out = []
    for corner, figures in edges.items():
        for figure, limit in limits.items():
            value = figures[figure]
            if value is None or value > limit:
                out.append(f"{figure} at {corner}")
    return out


def spec_limits(path: Path = LIMITS) -> dict[str, float]:
    """Maximum of the edges bench's mismatch rows, figure -> limit."""
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise SizingError(f"{path}: {err}") from err
    out = {}
    for row in rows:
        bench, _, figure = str(row.get("figure", "")).partition(".")
        if bench == "edges" and figure in ("delay_mismatch_pct", "slew_mismatch_pct"):
            if "max" not in row:
                raise SizingError(f"{path}: row {row.get('name')} has no max")
            out[figure] = float(row["max"])
    if set(out) != {"delay_mismatch_pct", "slew_mismatch_pct"}:
        raise SizingError(f"{path}: the delay and slew mismatch rows of the edges bench are missing")
    return out


def number(value: float | None, scale: float, digits: int) -> str:
    return "failed" if value is None else f"{value * scale:.{digits}f}"


HEAD = ["sizing", "widths (um)", "corner", "rise delay (ns)", "fall delay (ns)",
        "rise slew (ns)", "fall slew (ns)", "delay mismatch (%)", "slew mismatch (%)",
        "energy per cycle (fJ)", "energy ratio", "delay ratio", "follows 1 MHz", "misses"]


def rows(name: str, result: dict, limits: dict[str, float], summary: bool = False) -> list[list[str]]:
    """One row per corner, then the sizing's worst mismatches with its 1 MHz figures; in a
    summary only the last, with the sizing's name and widths."""
    if "error" in result:
        return [[name, "", "", f"error: {result['error']}"] + [""] * (len(HEAD) - 4)]
    out = []
    for i, (corner, f) in enumerate(result["edges"].items()):
        out.append([name if i == 0 else "", widths_text(result["sizes"]) if i == 0 else "",
                    corner, number(f["tpd_rise_s"], 1e9, 1), number(f["tpd_fall_s"], 1e9, 1),
                    number(f["slew_rise_s"], 1e9, 3), number(f["slew_fall_s"], 1e9, 3),
                    number(f["delay_mismatch_pct"], 1, 1), number(f["slew_mismatch_pct"], 1, 1),
                    "", "", "", "", ""])
    picks = []
    for figure in ("delay_mismatch_pct", "slew_mismatch_pct"):
        corner, value = worst({c: f[figure] for c, f in result["edges"].items()})
        picks.append(f"{number(value, 1, 1)} ({corner})")
    e = result["energy"]
    missed = misses(result["edges"], limits)
    out.append(["", "", "worst"] + [""] * 4 + picks
               + [number(e["energy_ext_j"], 1e15, 1), number(e["energy_ratio"], 1, 3),
                  number(e["delay_ratio"], 1, 3), "yes" if e["follows"] else "no",
                  str(len(missed)) if missed else "none"])
    if summary:
        return [out[0][:2] + out[-1][2:]]
    return out


def table(results: dict[str, dict], limits: dict[str, float], summary: bool = False) -> str:
    lines = ["| " + " | ".join(HEAD) + " |", "|" + "---|" * len(HEAD)]
    for name, result in results.items():
        lines += ["| " + " | ".join(row) + " |" for row in rows(name, result, limits, summary)]
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--sizings", nargs="+", choices=list(SIZINGS), default=list(SIZINGS))
    ap.add_argument("--corners", nargs="+", help="corners of the limits file (default: every one)")
    ap.add_argument("--jobs", type=int, default=3, help="sizings built and simulated at a time")
    ap.add_argument("--summary", action="store_true", help="only each sizing's worst row")
    args = ap.parse_args(argv)

    try:
        kit = kitmod.load()
        corners = spice.corners(LIMITS)
        limits = spec_limits()
        if args.corners:
            unknown = [c for c in args.corners if c not in corners]
            if unknown:
                raise SizingError(f"{LIMITS}: no corner {', '.join(unknown)}")
            corners = {c: corners[c] for c in corners if c in args.corners}
        if shutil.which("signoff") is None:
            raise SizingError("signoff is not on PATH")
        if args.jobs < 1:
            raise SizingError("--jobs must be at least 1")
        sources = sources_text()
    except (SizingError, SpiceError, KitError) as err:
        print(f"tcm_sizing: {err}", file=sys.stderr)
        return 1

    results = {}
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = {name: pool.submit(one, name, corners, kit, sources) for name in args.sizings}
    for name, future in futures.items():
        try:
            results[name] = future.result()
        except (SizingError, SpiceError, KitError) as err:
            results[name] = {"error": str(err)}

    print(f"command: python benches/tcm_sizing.py {' '.join(argv if argv is not None else sys.argv[1:])}".rstrip())
    print(f"widths in the order {' '.join(DEVICES)}; /N fingers, @L a length other than "
          f"{LENGTH_MIN_UM} um. Edges: benches/edges.sp, 10 fF. 1 MHz: benches/tcm_parasitics.sp "
          f"at {ENERGY_CORNER}, 5 fF, extracted cell; misses: corners over "
          f"{limits['delay_mismatch_pct']:g} % delay or {limits['slew_mismatch_pct']:g} % slew mismatch")
    print()
    print(table(results, limits, args.summary))
    failed = [name for name, result in results.items() if "error" in result]
    if failed:
        print(f"\ntcm_sizing: no figures for {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
