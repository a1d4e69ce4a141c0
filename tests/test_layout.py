"""The layout build: solver-placed, deterministic, and stopped by any status but OPTIMAL."""

import shutil
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from nushift import circuit, kit as kitmod, layout, place, template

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


def test_a_stack_is_drawn_on_one_activ_with_bare_strips_uncontacted(tmp_path):
    """stack_cell's stack B has bare inner strips b1 and b2; stack A's inner strips meet the
    diodes' gates, so they are contacted like every end strip."""
    cases = ROOT / "tests/cases/circuit"
    folder = tmp_path / "cells/stack_cell"
    folder.mkdir(parents=True)
    shutil.copy(cases / "stack_cell.spice", folder / "stack_cell.spice")
    shutil.copy(cases / "stack_good.toml", folder / "stack_cell.toml")
    lay, placement, _ = layout.build("stack_cell", tmp_path)
    problem = layout.place_problem(template.load(), circuit.load("stack_cell", tmp_path))
    assert place.bare_nets(problem) == {"b1", "b2"}
    k = kitmod.load()
    top = lay.top_cell()

    def region(layer):
        return kdb.Region(top.shapes(lay.find_layer(*k.layer(layer))))

    cont, metal1, activ = region("Cont"), region("Metal1"), region("Activ").merged()
    contacted = {}
    for box in place.diffusions(problem, placement):
        strip = kdb.Region(kdb.Box(box.x0_nm, box.y0_nm, box.x1_nm, box.y1_nm))
        contacted[box.net] = not (cont & strip).is_empty()
        if box.net in ("b1", "b2"):
            assert (metal1 & strip).is_empty(), box
    assert not contacted["b1"] and not contacted["b2"]
    assert all(contacted[net] for net in ("a1", "a2", "x", "OUT", "VDDH"))
    t, units = template.load(), layout.units(circuit.load("stack_cell", tmp_path))
    for name in ("A", "B"):
        x = placement.device(name).x_nm
        width = place.width_x_nm(units[name], t.sd_nm)
        y0, y1 = next((b.y0_nm, b.y1_nm) for b in place.diffusions(problem, placement) if b.device == name)
        assert (kdb.Region(kdb.Box(x, y0, x + width, y1)) - activ).is_empty()


@pytest.mark.parametrize("width, fails", [("0.29u", True), ("0.30u", False)])
def test_a_finger_too_narrow_for_a_contact_stops_the_build(tmp_path, width, fails):
    """0.30 um of Activ holds a contact column (Cnt.a plus Cnt.c on both sides); one grid
    step less must stop the build before placement, never reach the drawing."""
    folder = tmp_path / "cells/nu_lc_tcm"
    folder.mkdir(parents=True)
    source = ROOT / "cells/nu_lc_tcm"
    text = (source / "nu_lc_tcm.spice").read_text()
    narrowed = text.replace("XMP1 x x VDDH VDDH sg13_lv_pmos w=0.30u",
                            f"XMP1 x x VDDH VDDH sg13_lv_pmos w={width}")
    assert narrowed != text or width == "0.30u"
    (folder / "nu_lc_tcm.spice").write_text(narrowed)
    shutil.copy(source / "nu_lc_tcm.toml", folder / "nu_lc_tcm.toml")
    if fails:
        with pytest.raises(circuit.CircuitError, match="XMP1 are narrower than 0.30 um"):
            layout.build("nu_lc_tcm", tmp_path, place.Limit(det_time=0.001))
    else:
        with pytest.raises(place.SolveError):
            layout.build("nu_lc_tcm", tmp_path, place.Limit(det_time=0.001))
