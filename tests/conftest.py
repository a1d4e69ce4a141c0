"""Shared fixtures: one build of each library cell per test session, in a temporary folder."""

from pathlib import Path

import pytest

from nushift import layout

ROOT = Path(__file__).resolve().parents[1]
# the library's cells, and those with Liberty and Verilog views (the Makefile's CHARACTERISED)
CELLS = ["nu_lc_tcm", "nu_lc_pccm4", "nu_lc_ptsm", "nu_clkbuf_x8"]
CHARACTERISED = ["nu_lc_tcm", "nu_lc_pccm4", "nu_clkbuf_x8"]


@pytest.fixture(scope="session")
def built_gds(tmp_path_factory) -> dict[str, Path]:
    """cell -> GDS written by the generator from the committed sources."""
    out = tmp_path_factory.mktemp("gds")
    paths = {}
    for cell in CELLS:
        lay, _, _ = layout.build(cell, ROOT)
        paths[cell] = out / f"{cell}.gds"
        layout.write_gds(lay, paths[cell])
    return paths


def pending_keys() -> set[str]:
    """The keys of signoff/pending: the first word of each row that is not a comment."""
    keys = set()
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            keys.add(line.split()[0])
    return keys
