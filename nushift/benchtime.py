"""Print the ngspice analysis time of every bench run in a signoff spec folder.

    python -m nushift.benchtime build/signoff/nushift/spec
"""

from __future__ import annotations

import sys
from pathlib import Path

from nushift import spice
from nushift.spice import SpiceError


def times(spec_dir: str | Path) -> list[tuple[str, str, float]]:
    """(bench, corner, seconds) for each run folder spec_dir/BENCH/CORNER: signoff's own run
    of a deck leaves run.log there, and a command bench run through nushift.spice leaves it
    in run/. A run folder with neither is an error."""
    spec_dir = Path(spec_dir)
    if not spec_dir.is_dir():
        raise SpiceError(f"{spec_dir}: no such folder")
    folders = sorted(p for p in spec_dir.glob("*/*") if p.is_dir())
    if not folders:
        raise SpiceError(f"{spec_dir}: no bench run")
    logs = []
    for folder in folders:
        found = [p for p in (folder / "run.log", folder / "run" / "run.log") if p.is_file()]
        if len(found) != 1:
            raise SpiceError(f"{folder}: {len(found)} ngspice logs (run.log or run/run.log), expected 1")
        logs.append((folder, found[0]))
    out = []
    for folder, path in logs:
        try:
            seconds = spice.analysis_s(path.read_text())
        except SpiceError as err:
            raise SpiceError(f"{path}: {err}") from None
        out.append((folder.parent.name, folder.name, seconds))
    return out


def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print("usage: python -m nushift.benchtime SPEC_FOLDER", file=sys.stderr)
        return 2
    try:
        rows = times(argv[0])
    except SpiceError as err:
        print(f"benchtime: {err}", file=sys.stderr)
        return 1
    for bench, corner, seconds in rows:
        print(f"bench {bench} {corner}: {seconds:.2f} s of ngspice analysis")
    print(f"bench total: {sum(r[2] for r in rows):.2f} s over {len(rows)} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
