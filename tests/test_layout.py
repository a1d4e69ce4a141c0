"""The layout build: solver-placed, deterministic, and stopped by any status but OPTIMAL."""

import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from nushift import kit as kitmod, layout, place, template

ROOT = Path(__file__).resolve().parents[1]


def test_two_builds_give_byte_identical_gds(tmp_path, built_gds):
    again = tmp_path / "again.gds"
    layout.write_gds(layout.build("nu_lc_tcm", ROOT)[0], again)
    assert again.read_bytes() == built_gds["nu_lc_tcm"].read_bytes()


def test_a_tiny_solver_limit_stops_the_build():
    with pytest.raises(place.SolveError, match=r"nu_lc_tcm.*(UNKNOWN|FEASIBLE)"):
        layout.build("nu_lc_tcm", ROOT, limit=place.Limit(det_time=1e-9, conflicts=0))


def test_intent_holds_no_coordinates_but_pin_x():
    """Devices and wires are placed by the solvers: the intent file has no other coordinate."""
    intent = tomllib.loads((ROOT / "cells/nu_lc_tcm/nu_lc_tcm.toml").read_text())
    keys = []

    def walk(d, path=""):
        for k, v in d.items():
            if isinstance(v, dict):
                walk(v, f"{path}{k}.")
            else:
                keys.append(f"{path}{k}")
    walk(intent)
    coords = [k for k in keys if k.endswith(("_um", "_nm")) or k.split(".")[-1] in ("x", "y")]
    assert coords == ["pins.IN.x_um", "pins.OUT.x_um"]


def test_metal5_holds_only_the_three_full_width_straps(built_gds):
    t = template.load()
    ly = kdb.Layout()
    ly.read(str(built_gds["nu_lc_tcm"]))
    idx = ly.find_layer(*kitmod.load().layer("Metal5"))
    boxes = sorted((b.left, b.bottom, b.right, b.top) for b in
                   (s.bbox() for s in ly.top_cell().shapes(idx).each()))
    assert boxes == sorted((0, lo, t.width_nm, hi) for lo, hi in t.straps.values())


def test_labels_name_every_port_on_metal(built_gds):
    k = kitmod.load()
    ly = kdb.Layout()
    ly.read(str(built_gds["nu_lc_tcm"]))
    names = set()
    for metal in ("Metal2", "Metal5"):
        idx = ly.find_layer(*k.layer(metal, "text"))
        names |= {s.text.string for s in ly.top_cell().shapes(idx).each() if s.is_text()}
    assert names == {"IN", "OUT", "VDDH", "VDDL", "VSS"}
