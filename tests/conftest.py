"""Shared fixtures: the library's cells, their built layouts and the pending list."""

from pathlib import Path

import pytest


ROOT = Path(__file__).resolve().parents[1]
# the library's cells, and those with Liberty and Verilog views (the Makefile's CHARACTERISED)
CELLS = ["nu_lc_tcm", "nu_lc_pccm4", "nu_lc_ptsm", "nu_clkbuf_x8"]
CHARACTERISED = ["nu_lc_tcm", "nu_lc_pccm4", "nu_clkbuf_x8"]


@pytest.fixture(scope="session")
def built_gds() -> dict[str, Path]:
    """cell -> GDS that `make layouts` wrote before the tests, read and never rebuilt."""
    paths = {cell: ROOT / "build" / "gds" / f"{cell}.gds" for cell in CELLS}
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} missing: make layouts builds them")
    return paths


def pending_keys() -> set[str]:
    """The keys of signoff/pending: the first word of each row that is not a comment."""
    keys = set()
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            keys.add(line.split()[0])
    return keys
