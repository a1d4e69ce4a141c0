"""The layout build: solver-placed, deterministic, and stopped by any status but OPTIMAL."""

import shutil
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from nushift import circuit, kit as kitmod, layout, place, template
from conftest import CELLS

ROOT = Path(__file__).resolve().parents[1]


def test_a_second_build_gives_byte_identical_gds(built_gds, tmp_path):
    # One cell is built again beside the Makefile's build: the generator takes the same path
    # for every cell, and nu_lc_tcm's free rows run the whole placement model. A second build
    # of every cell cost about seven minutes of CI, nu_lc_ptsm's routing most of it.
    lay, _, _ = layout.build("nu_lc_tcm", ROOT)
    again = tmp_path / "nu_lc_tcm.gds"
    layout.write_gds(lay, again)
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


@pytest.mark.parametrize("cell", CELLS)
def test_metal5_holds_only_the_three_full_width_straps(built_gds, cell):
    t = template.load()
    ly = kdb.Layout()
    ly.read(str(built_gds[cell]))
    idx = ly.find_layer(*kitmod.load().layer("Metal5"))
    boxes = sorted((b.left, b.bottom, b.right, b.top) for b in
                   (s.bbox() for s in ly.top_cell().shapes(idx).each()))
    assert boxes == sorted((0, lo, t.width_nm, hi) for lo, hi in t.straps.values())


@pytest.mark.parametrize("cell", CELLS)
def test_labels_name_every_port_on_metal(built_gds, cell):
    k = kitmod.load()
    ly = kdb.Layout()
    ly.read(str(built_gds[cell]))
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


def _sized_copy(tmp_path, old: str, new: str) -> Path:
    """A copy of nu_lc_tcm whose schematic has one text edit."""
    folder = tmp_path / "cells/nu_lc_tcm"
    folder.mkdir(parents=True)
    source = ROOT / "cells/nu_lc_tcm"
    text = (source / "nu_lc_tcm.spice").read_text()
    assert text.count(old) == 1
    (folder / "nu_lc_tcm.spice").write_text(text.replace(old, new))
    shutil.copy(source / "nu_lc_tcm.toml", folder / "nu_lc_tcm.toml")
    return tmp_path


@pytest.mark.parametrize("width, fails", [("0.29u", True), ("0.30u", False)])
def test_a_finger_too_narrow_for_a_contact_stops_the_build(tmp_path, width, fails):
    """0.30 um of Activ holds a contact column (Cnt.a plus Cnt.c on both sides); one grid
    step less must stop the build before placement, never reach the drawing."""
    root = _sized_copy(tmp_path, "XMP1 x x VDDH VDDH sg13_lv_pmos w=0.30u",
                       f"XMP1 x x VDDH VDDH sg13_lv_pmos w={width}")
    if fails:
        with pytest.raises(circuit.CircuitError, match=r"/cells/nu_lc_tcm/nu_lc_tcm\.spice:21: XMP1 w=0\.29 um "
                                                       r"is narrower than 0\.30 um.*\(Cnt\.a, Cnt\.c\)"):
            layout.build("nu_lc_tcm", root, place.Limit(det_time=0.001))
    else:
        with pytest.raises(place.SolveError):
            layout.build("nu_lc_tcm", root, place.Limit(det_time=0.001))


# XMN3 is on line 26 of the schematic, XMP3 on line 27.
@pytest.mark.parametrize("device, line, rule", [("XMN3 yb y VSS VSS sg13_lv_nmos", 26, "Gat.a1"),
                                                ("XMP3 yb y VDDH VDDH sg13_lv_pmos", 27, "Gat.a2")],
                         ids=["nmos", "pmos"])
@pytest.mark.parametrize("length, shown", [("0.13u", None), ("0.125u", "0.125"), ("0.10u", "0.10")])
def test_a_gate_under_the_kits_least_length_stops_the_build(tmp_path, device, line, rule, length, shown):
    """0.13 um is the kit's least L for both FETs; 5 nm under is refused before placement,
    with the schematic's file and line."""
    text = (ROOT / "cells/nu_lc_tcm/nu_lc_tcm.spice").read_text()
    width = text.split(device)[1].split()[0]
    root = _sized_copy(tmp_path, f"{device} {width} l=0.13u", f"{device} {width} l={length}")
    t, cell = template.load(), circuit.load("nu_lc_tcm", root)
    assert t.least_l == {"nmos": (130, "Gat.a1"), "pmos": (130, "Gat.a2")}
    name = device.split()[0]
    if shown is None:
        layout.check_sizes(t, cell)
        assert {u.name: u.l_nm for u in layout.place_problem(t, cell).devices}[name] == 130
        with pytest.raises(place.SolveError):
            layout.build("nu_lc_tcm", root, place.Limit(det_time=0.001))
    else:
        with pytest.raises(circuit.CircuitError,
                           match=rf"/cells/nu_lc_tcm/nu_lc_tcm\.spice:{line}: {name} l={shown} um is under "
                                 rf"the kit's minimum 0\.13 um \({rule}\)$"):
            layout.build("nu_lc_tcm", root, place.Limit(det_time=0.001))


@pytest.mark.parametrize("old, new, message", [
    ("XMN3 yb y VSS VSS sg13_lv_nmos w=0.30u", "XMN3 yb y VSS VSS sg13_lv_nmos w=0.145u",
     r":26: XMN3 w=0\.145 um is under the kit's minimum 0\.15 um \(Act\.a\)$"),
    ("XMN3 yb y VSS VSS sg13_lv_nmos w=0.30u", "XMN3 yb y VSS VSS sg13_lv_nmos w=0.15u",
     r":26: XMN3 w=0\.15 um is narrower than 0\.30 um, the Activ a contact column needs \(Cnt\.a, Cnt\.c\)$"),
    ("XMN2 y inb VSS VSS sg13_lv_nmos w=3.60u", "XMN2 y inb VSS VSS sg13_lv_nmos w=0.29u",
     r":18: XMN2 w=0\.29 um in 2 fingers is 0\.145 um a finger, so it is under the kit's minimum 0\.15 um"),
    ("XMN2 y inb VSS VSS sg13_lv_nmos w=3.60u", "XMN2 y inb VSS VSS sg13_lv_nmos w=0.30u",
     r":18: XMN2 w=0\.30 um in 2 fingers is 0\.15 um a finger, so it is narrower than 0\.30 um"),
], ids=["under_act_a", "at_act_a", "finger_under_act_a", "finger_at_act_a"])
def test_a_device_under_the_kits_least_width_stops_the_build(tmp_path, old, new, message):
    """Act.a's 0.15 um is the least Activ width of a finger. A finger just at it passes that
    rule and is then refused for its contact column; 5 nm under is refused for Act.a itself."""
    root = _sized_copy(tmp_path, old, new)
    assert template.load().least_w_nm == 150
    with pytest.raises(circuit.CircuitError, match=rf"/cells/nu_lc_tcm/nu_lc_tcm\.spice{message}"):
        layout.build("nu_lc_tcm", root, place.Limit(det_time=0.001))


def test_every_undersized_device_is_named_on_its_own_line(tmp_path):
    root = _sized_copy(tmp_path, "XMN3 yb y VSS VSS sg13_lv_nmos w=0.30u l=0.13u",
                       "XMN3 yb y VSS VSS sg13_lv_nmos w=0.10u l=0.12u")
    with pytest.raises(circuit.CircuitError) as caught:
        layout.check_sizes(template.load(), circuit.load("nu_lc_tcm", root))
    spice = root / "cells/nu_lc_tcm/nu_lc_tcm.spice"
    assert str(caught.value).splitlines() == [
        f"{spice}:26: XMN3 l=0.12 um is under the kit's minimum 0.13 um (Gat.a1)",
        f"{spice}:26: XMN3 w=0.10 um is under the kit's minimum 0.15 um (Act.a)"]


def test_a_failed_gds_write_leaves_neither_target_nor_temporary(tmp_path):
    """A writer that dies halfway: the target is never created and the partial file is removed."""
    class Crash:
        def write(self, path, options):
            Path(path).write_bytes(b"\x00\x06\x00\x02")
            raise RuntimeError("disk full")

    target = tmp_path / "gds/nu_lc_tcm.gds"
    with pytest.raises(RuntimeError, match="disk full"):
        layout.write_gds(Crash(), target)
    assert list(target.parent.iterdir()) == []


def test_a_gds_write_replaces_the_target_and_leaves_no_temporary(tmp_path, built_gds):
    target = tmp_path / "nu_lc_tcm.gds"
    target.write_bytes(b"stale")
    ly = kdb.Layout()
    ly.read(str(built_gds["nu_lc_tcm"]))
    layout.write_gds(ly, target)
    assert [p.name for p in tmp_path.iterdir()] == ["nu_lc_tcm.gds"]
    again = kdb.Layout()
    again.read(str(target))
    assert again.top_cell().name == "nu_lc_tcm"
    assert again.top_cell().bbox() == ly.top_cell().bbox()


def _case_cell(tmp_path, name: str) -> Path:
    """A project root in tmp_path holding the cell case tests/cases/circuit/NAME."""
    folder = tmp_path / "cells" / name
    folder.mkdir(parents=True)
    for suffix in (".spice", ".toml"):
        shutil.copy(ROOT / "tests/cases/circuit" / f"{name}{suffix}", folder / f"{name}{suffix}")
    return tmp_path


METALS = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5")


def _metal_nets(lay: kdb.Layout):
    """Nets of the drawn metals and vias, and a probe (layer, x, y) -> net id."""
    k = kitmod.load()
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(lay, lay.top_cell(), []))
    layers = {name: l2n.make_layer(lay.find_layer(*k.layer(name)), name) for name in METALS}
    for lower, upper in zip(METALS, METALS[1:]):
        l2n.connect(layers[lower])
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(layers["Metal5"])
    l2n.extract_netlist()

    def probe(layer: str, x: int, y: int) -> int:
        net = l2n.probe_net(layers[layer], kdb.Point(x, y))
        assert net is not None, (layer, x, y)
        return net.cluster_id
    return probe


def test_a_supply_in_the_vss_ring_is_joined_to_its_own_strap(tmp_path):
    """supply_diode's XMD has its drain and gate on VDDH inside n's VSS ring. Their Metal1
    must join the VDDH strap (through n's track, the column and ph's ring) and never the VSS
    strap or ring; without the Via1 where the column lands on ph's ring they float."""
    root = _case_cell(tmp_path, "supply_diode")
    lay, placement, routing = layout.build("supply_diode", root)
    t, cell = template.load(), circuit.load("supply_diode", root)
    problem = layout.place_problem(t, cell)
    assert ("VDDH", "n") in routing.tracks and ("VDDH", "ph") not in routing.tracks
    column_x = routing.columns["VDDH", "n", "ph"]
    landing_y = sum(t.p_ring_y[0]) // 2

    def strap(net):
        return "Metal5", t.width_nm // 2, sum(t.straps[net]) // 2

    def ring(region):
        left = placement.extents_nm[region][0] - t.ring_clear_nm - t.ring_nm // 2
        return "Metal1", left, sum(t.n_ring_y[1] if region == "n" else t.p_ring_y[0]) // 2

    finger = next(d.finger_w_nm for d in cell.devices if d.name == "XMD")
    points = {}
    for term in place.terminals(problem, placement):
        if term.device == "XMD":
            y = t.n_activ_top_nm - finger // 2 if term.kind == "sd" else t.n_pad_y_nm
            points[term.net, term.kind] = ("Metal1", term.x_nm, y)
    assert sorted(points) == [("VDDH", "g"), ("VDDH", "sd"), ("vv", "sd")]

    probe = _metal_nets(lay)
    vddh, vss = probe(*strap("VDDH")), probe(*strap("VSS"))
    assert vddh != vss
    assert probe(*ring("ph")) == vddh and probe(*ring("n")) == vss
    assert probe(*points["VDDH", "sd"]) == probe(*points["VDDH", "g"]) == vddh
    assert probe(*points["vv", "sd"]) not in (vddh, vss)

    via1 = lay.find_layer(*kitmod.load().layer("Via1"))
    shapes = lay.top_cell().shapes(via1)
    landing = [s for s in shapes.each() if s.bbox().contains(kdb.Point(column_x, landing_y))]
    assert len(landing) == 1
    shapes.erase(landing[0])
    probe = _metal_nets(lay)
    assert probe(*points["VDDH", "sd"]) not in (probe(*strap("VDDH")), probe(*strap("VSS")))


def test_a_supply_that_no_region_rings_stops_the_build(tmp_path):
    """With XMP moved to a VDDL well, no ring carries VDDH, so nothing can join XMD to it."""
    root = _case_cell(tmp_path, "supply_diode")
    folder = root / "cells/supply_diode"
    edits = {"supply_diode.spice": [("supply_diode IN OUT VDDH VSS", "supply_diode IN OUT VDDH VDDL VSS"),
                                    ("XMP OUT vv VDDH VDDH", "XMP OUT vv VDDL VDDL")],
             "supply_diode.toml": [('supplies = ["VDDH", "VSS"]', 'supplies = ["VDDH", "VDDL", "VSS"]'),
                                   ('ph = { kind = "pmos", supply = "VDDH" }', 'pl = { kind = "pmos", supply = "VDDL" }')]}
    for name, pairs in edits.items():
        text = (folder / name).read_text()
        for old, new in pairs:
            assert text.count(old) == 1
            text = text.replace(old, new)
        (folder / name).write_text(text)
    with pytest.raises(circuit.CircuitError, match=r"^supply_diode: supply VDDH in region n \(ring VSS\) is not "
                                                   r"joined to VDDH: no region has its ring on VDDH$"):
        layout.build("supply_diode", root, place.Limit(det_time=0.001))


def test_the_ptsm_rows_keep_the_free_order_that_its_intent_names():
    """The intent fixes each row's order as the placer's free optimum without the load
    estimate; a resize that moves that optimum must come with new orders."""
    cell = circuit.load("nu_lc_ptsm", ROOT)
    fixed = {r.name: list(r.order) for r in cell.regions if r.order}
    free = layout.free_orders("nu_lc_ptsm", ROOT)
    assert {name: free[name] for name in fixed} == fixed
    assert set(free) - set(fixed) == {"pl"} and free["pl"] == ["XMPI"]


def test_the_clock_buffer_rows_keep_the_free_order_that_its_intent_names():
    cell = circuit.load("nu_clkbuf_x8", ROOT)
    fixed = {r.name: list(r.order) for r in cell.regions}
    assert all(fixed.values())
    assert layout.free_orders("nu_clkbuf_x8", ROOT) == fixed
