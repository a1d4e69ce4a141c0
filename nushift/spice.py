"""ngspice runs of the project's scripts: a deck header, one run folder per run, its figures."""

from __future__ import annotations

import concurrent.futures
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

from nushift.kit import Kit

# Process letters of a [[corner]] -> section of the kit's cornerMOSlv.lib
SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.M)
# A measure that cannot trigger prints its own line ending in "failed!" instead of a value
# (".meas" from the deck, "meas" from a .control block).
FAILED_MEASURE = re.compile(r"^\s*\.?meas\w* \w+ (\w+) .*failed!\s*$", re.M | re.I)
ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M)


class SpiceError(Exception):
    pass


def corners(limits_path: str | os.PathLike) -> dict[str, dict]:
    """name -> {process, temp, vdd, vddl} for each [[corner]] of a limits file."""
    path = Path(limits_path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise SpiceError(f"{path}: {err}") from err
    out = {}
    for entry in data.get("corner", []):
        try:
            out[entry["name"]] = {"process": entry["process"], "temp": float(entry["temp"]),
                                  "vdd": float(entry["vdd"]),
                                  "vddl": float(entry["params"]["vddl"])}
        except (KeyError, TypeError, ValueError) as err:
            raise SpiceError(f"{path}: corner {entry.get('name', '?')} lacks {err}") from err
    if not out:
        raise SpiceError(f"{path}: no [[corner]]")
    return out


def deck(bench_text: str, corner: dict, kit: Kit, includes: list[Path]) -> str:
    """The bench with the corner's models, temperature, vdd and vddl, and the cells included
    after its title line, as signoff supplies them."""
    section = SECTIONS.get(corner["process"])
    if section is None:
        raise SpiceError(f"no model section for process {corner['process']!r}")
    return _after_title(bench_text, [f".lib {kit.model_lib()} {section}",
                                     f".temp {corner['temp']:g}",
                                     f".param vdd={corner['vdd']:g} vddl={corner['vddl']:g}"],
                        includes)


def deck_with_header(bench_text: str, header: Path, includes: list[Path]) -> str:
    """As deck, with the models, temperature, vdd and vddl taken from a header file instead
    (signoff's $SIGNOFF_HEADER, for a command bench)."""
    return _after_title(bench_text, [f".include {header}"], includes)


def _after_title(bench_text: str, head: list[str], includes: list[Path]) -> str:
    lines = bench_text.splitlines()
    if not lines or lines[0].startswith((".", "*")) or not lines[0].strip():
        raise SpiceError("the bench has no title line")
    head = [lines[0]] + head + [f".include {path}" for path in includes]
    return "\n".join(head + lines[1:]) + "\n"


def run(folder: Path, deck_text: str, kit: Kit) -> str:
    """Run one deck in a new folder of its own, one ngspice thread; the log is returned."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("\n".join(kit.osdi_lines() + ["set num_threads=1"]) + "\n")
    (folder / "run.sp").write_text(deck_text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                          capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (folder / "run.log").write_text(log)
    if proc.returncode != 0:
        raise SpiceError(f"ngspice exited with {proc.returncode} in {folder}, see run.log")
    return log


def figures(log: str, names: list[str]) -> dict[str, float]:
    """The named figures printed as 'name = value'. A missing figure, a failed measure, a
    name printed with two values or a value that is not a number is an error, never a zero."""
    printed: dict[str, list[str]] = {}
    for m in FIGURE.finditer(log):
        printed.setdefault(m.group(1).lower(), []).append(m.group(2))
    for m in FAILED_MEASURE.finditer(log):
        printed.setdefault(m.group(1).lower(), []).append("failed")
    out = {}
    for name in names:
        texts = printed.get(name, [])
        if not texts:
            raise SpiceError(f"figure {name} was not printed")
        if "failed" in (t.lower() for t in texts):
            raise SpiceError(f"measure {name} failed")
        if len(set(texts)) > 1:
            raise SpiceError(f"figure {name} was printed with {len(set(texts))} values")
        text = texts[0]
        try:
            out[name] = float(text)
        except ValueError:
            raise SpiceError(f"figure {name} is not a number: {text!r}") from None
    return out


def analysis_s(log: str) -> float:
    """ngspice's own 'Total analysis time', printed by 'rusage time'."""
    found = ANALYSIS_TIME.findall(log)
    if len(found) != 1:
        raise SpiceError(f"{len(found)} lines of analysis time in the log, expected 1")
    try:
        return float(found[0])
    except ValueError:
        raise SpiceError(f"analysis time is not a number: {found[0]!r}") from None


def figures_or_failed(log: str, names: list[str]) -> dict[str, float | None]:
    """As figures, but a measure that failed reads None, for sweeps that print such a run as
    failed; a PARAM measure of a failed one prints 'name = failed'. A figure that was never
    printed, or printed as a value and as failed, is an error."""
    failed = {m.group(1).lower() for m in FAILED_MEASURE.finditer(log)}
    valued = set()
    for m in FIGURE.finditer(log):
        (failed if m.group(2).lower() == "failed" else valued).add(m.group(1).lower())
    both = sorted(failed & valued & set(names))
    if both:
        raise SpiceError(f"figure {both[0]} was printed as a value and as failed")
    found = figures(log, [name for name in names if name not in failed])
    return {name: found.get(name) for name in names}


def run_all(jobs: dict, kit: Kit, workers: int) -> dict[object, str]:
    """Run each job (key -> (folder, deck text)) as run does, at most workers at a time;
    key -> log. The first error, in the order of jobs, is raised once every run has ended."""
    if workers < 1:
        raise SpiceError(f"{workers} workers: at least one is needed")
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        futures = {key: pool.submit(run, folder, text, kit) for key, (folder, text) in jobs.items()}
    return {key: future.result() for key, future in futures.items()}
