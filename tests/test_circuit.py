"""Reading a cell's schematic and intent: anything unread stops the build with file and line."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from nushift import circuit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/circuit"


def _cell_copy(tmp_path, spice=None, intent=None):
    d = tmp_path / "cells/nu_lc_tcm"
    d.mkdir(parents=True)
    src = ROOT / "cells/nu_lc_tcm"
    shutil.copy(spice or src / "nu_lc_tcm.spice", d / "nu_lc_tcm.spice")
    shutil.copy(intent or src / "nu_lc_tcm.toml", d / "nu_lc_tcm.toml")
    return tmp_path


def test_the_tcm_reads():
    c = circuit.load("nu_lc_tcm", ROOT)
    assert c.ports == ("IN", "OUT", "VDDH", "VDDL", "VSS")
    assert {d.region for d in c.devices} == {"n", "pl", "ph"}


@pytest.mark.parametrize("case, message", [
    ("garbled_device.spice", r"nu_lc_tcm.spice:\d+: device line needs D G S B"),
    ("off_grid.spice", r"off the 5 nm grid"),
    ("wrong_model.spice", r"model 'sg13_hv_nmos'"),
    ("no_ends.spice", r"no complete .subckt"),
])
def test_a_bad_schematic_fails_naming_file_and_line(tmp_path, case, message):
    root = _cell_copy(tmp_path, spice=CASES / case)
    with pytest.raises(circuit.CircuitError, match=message):
        circuit.load("nu_lc_tcm", root)


@pytest.mark.parametrize("case, message", [
    ("missing_fingers.toml", r"no finger count for XMN4"),
    ("uneven_fingers.toml", r"does not fold into 3 fingers"),
    ("garbled.toml", r"garbled.toml|nu_lc_tcm.toml"),
    ("unknown_sensitive_net.toml", r"sensitive pair \(x, nope\)"),
])
def test_a_bad_intent_fails_naming_the_file(tmp_path, case, message):
    root = _cell_copy(tmp_path, intent=CASES / case)
    with pytest.raises(circuit.CircuitError, match=message):
        circuit.load("nu_lc_tcm", root)


def test_a_missing_intent_fails(tmp_path):
    root = _cell_copy(tmp_path)
    (root / "cells/nu_lc_tcm/nu_lc_tcm.toml").unlink()
    with pytest.raises(circuit.CircuitError, match=r"nu_lc_tcm.toml: missing"):
        circuit.load("nu_lc_tcm", root)


def test_each_pin_names_the_supply_it_swings_to():
    assert {p.net: p.supply for p in circuit.load("nu_lc_tcm", ROOT).pins} == {"IN": "VDDL", "OUT": "VDDH"}
    buffer = circuit.load("nu_clkbuf_x8", ROOT)
    assert (buffer.pin("IN").supply, buffer.pin("OUT").supply) == ("VDDH", "VDDH")
    with pytest.raises(circuit.CircuitError, match="no pin VDDL"):
        buffer.pin("VDDL")


def test_the_tcm_reads_its_coupling():
    c = circuit.load("nu_lc_tcm", ROOT)
    assert c.weak == ("x", "y")
    assert ("y", "yb") in c.opposing


PIN_IN = 'IN = { x_um = 6.72, edge = "bottom", supply = "VDDL" }'


def _intent_edit(tmp_path, old, new):
    """A cell folder whose intent is the TCM's with one text edit."""
    text = (ROOT / "cells/nu_lc_tcm/nu_lc_tcm.toml").read_text()
    assert text.count(old) == 1
    intent = tmp_path / "edited.toml"
    intent.write_text(text.replace(old, new))
    return _cell_copy(tmp_path, intent=intent)


@pytest.mark.parametrize("old, new, message", [
    ('["y", "yb"]', '["y", "VSS"]', r"opposing pair \W*y\W+VSS\W"),
    ('["y", "yb"]', '["y", "nope"]', r"opposing pair \W*y\W+nope\W"),
    ('["y", "yb"]', '["y", "y"]', r"opposing pair \W*y\W+y\W"),
    ('weak = ["x", "y"]', 'weak = ["x", "VDDH"]', r"weak node VDDH\b"),
    ('weak = ["x", "y"]', 'weak = ["x", "nope"]', r"weak node nope\b"),
    pytest.param('["y", "yb"]', '"xy"', r"opposing"),
    pytest.param('weak = ["x", "y"]', 'weak = "xy"', r"weak"),
    pytest.param('["y", "yb"]', '["y", ["yb"]]', r"opposing"),
    pytest.param('weak = ["x", "y"]', 'weak = [["x"], "y"]', r"weak"),
], ids=["pair_supply", "pair_unknown", "pair_twice", "weak_supply", "weak_unknown",
        "pair_string", "weak_string", "pair_nested", "weak_nested"])
def test_a_bad_coupling_intent_fails(tmp_path, old, new, message):
    root = _intent_edit(tmp_path, old, new)
    with pytest.raises(circuit.CircuitError, match=rf"nu_lc_tcm\.toml: {message}"):
        circuit.load("nu_lc_tcm", root)


# ---- strict tables ------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("sensitve.toml", r"unknown table \[sensitve\]"),
    ("couplng.toml", r"unknown table \[couplng\]"),
    ("unknown_top_key.toml", r"unknown key sens_um"),
    ("no_sensitive.toml", r"missing table \[sensitive\]"),
    ("no_coupling.toml", r"missing table \[coupling\]"),
    ("no_pairs_no_reason.toml", r"\[sensitive\]: pairs empty without a reason"),
    ("reason_beside_pairs.toml", r"\[sensitive\]: a reason is given beside non-empty pairs"),
])
def test_an_intent_off_its_tables_fails_naming_file_and_key(tmp_path, case, message):
    root = _cell_copy(tmp_path, intent=CASES / case)
    with pytest.raises(circuit.CircuitError, match=rf"cells/nu_lc_tcm/nu_lc_tcm\.toml: {message}"):
        circuit.load("nu_lc_tcm", root)


def test_an_empty_sensitive_list_with_its_reason_reads(tmp_path):
    c = circuit.load("nu_lc_tcm", _cell_copy(tmp_path, intent=CASES / "no_pairs_with_reason.toml"))
    assert c.sensitive == ()
    assert c.weak == ("x", "y")


@pytest.mark.parametrize("old, new, message", [
    ('n = { kind = "nmos", supply = "VSS" }', 'n = { kind = "nmos", supply = "VSS", sens_um = 2 }',
     r"\[regions\] n: unknown key sens_um"),
    ('n = { kind = "nmos", supply = "VSS" }', 'n = { kind = "nmos" }', r"\[regions\] n: missing key supply"),
    ('n = { kind = "nmos", supply = "VSS" }', 'n = { kind = "nfet", supply = "VSS" }', r"\[regions\] n: kind must be"),
    ('XMN4 = 1', 'XMN4 = 1\nXMN9 = 1', r"fingers for devices not in the schematic: \['XMN9'\]"),
    ('XMN4 = 1', 'XMN4 = "1"', r"\[fingers\] XMN4 must be a whole number"),
    ('XMN4 = 1', 'XMN4 = 0', r"\[fingers\] XMN4 must be a whole number"),
    ('pairs = [["x", "y"], ["yb", "OUT"]]', 'pairs = [["x", "y"], ["yb", "OUT"]]\nspacing_um = 2.0',
     r"\[sensitive\]: unknown key spacing_um"),
    ('pairs = [["x", "y"], ["yb", "OUT"]]', 'pair = [["x", "y"], ["yb", "OUT"]]',
     r"\[sensitive\]: unknown key pair"),
    ('pairs = [["x", "y"], ["yb", "OUT"]]', 'pairs = [["x", "y", "yb"]]', r"pairs in \[sensitive\] must be"),
    ('pairs = [["x", "y"], ["yb", "OUT"]]', 'pairs = []\nreason = ""', r"\[sensitive\]: reason must be"),
    ('weak = ["x", "y"]', 'weak = ["x", "y"]\nfactor = 10', r"\[coupling\]: unknown key factor"),
    ('weak = ["x", "y"]', 'weaks = ["x", "y"]', r"\[coupling\]: unknown key weaks"),
    ('weak = ["x", "y"]', 'weak = []', r"\[coupling\]: weak empty without a reason"),
    ('weak = ["x", "y"]', 'weak = ["x", "y"]\nreason = "none"', r"\[coupling\]: a reason is given beside non-empty"),
    (PIN_IN, 'IN = { x_um = 6.72, edge = "bottom", supply = "VDDL", layer = "Metal2" }',
     r"\[pins\] IN: unknown key layer"),
    (PIN_IN, 'IN = { edge = "bottom", supply = "VDDL" }', r"\[pins\] IN: missing key x_um"),
    (PIN_IN, 'IN = { x_um = "6.72", edge = "bottom", supply = "VDDL" }', r"\[pins\] IN: x_um must be"),
    (PIN_IN, 'IN = { x_um = 6.72, edge = "bottom" }', r"\[pins\] IN: missing key supply"),
    (PIN_IN, 'IN = { x_um = 6.72, edge = "bottom", supply = "VDDX" }',
     r"\[pins\] IN: supply VDDX is no port of the cell"),
    (PIN_IN, 'IN = { x_um = 6.72, edge = "bottom", supply = "OUT" }',
     r"\[pins\] IN: supply OUT is not one of the cell's supplies VDDH, VDDL, VSS"),
    (PIN_IN, 'IN = { x_um = 6.72, edge = "bottom", supply = ["VDDL"] }', r"\[pins\] IN: supply must be a net"),
    ('cell = "nu_lc_tcm"', 'cell = "nu_lc_pccm4"', r"cell is 'nu_lc_pccm4', expected 'nu_lc_tcm'"),
    ('cell = "nu_lc_tcm"', '', r"missing key cell"),
    ('supplies = ["VDDH", "VDDL", "VSS"]', 'supplies = "VDDH"', r"supplies must be a list"),
], ids=["region_unknown", "region_missing", "region_kind", "fingers_unknown", "fingers_string", "fingers_zero",
        "sensitive_unknown", "sensitive_misspelled", "sensitive_triple", "sensitive_blank_reason",
        "coupling_unknown", "coupling_misspelled", "coupling_empty", "coupling_reason", "pin_unknown",
        "pin_missing", "pin_string", "pin_no_supply", "pin_supply_unknown", "pin_supply_signal",
        "pin_supply_list", "cell_other", "cell_missing", "supplies_string"])
def test_an_unknown_or_missing_key_in_an_entry_fails(tmp_path, old, new, message):
    root = _intent_edit(tmp_path, old, new)
    with pytest.raises(circuit.CircuitError, match=rf"nu_lc_tcm\.toml: {message}"):
        circuit.load("nu_lc_tcm", root)


def test_an_empty_coupling_list_with_its_reason_reads(tmp_path):
    root = _intent_edit(tmp_path, 'weak = ["x", "y"]', 'weak = []\nreason = "a test of the reader"')
    c = circuit.load("nu_lc_tcm", root)
    assert (c.weak, len(c.opposing)) == ((), 6)


def test_the_layout_command_stops_on_a_misspelled_table(tmp_path):
    """The [sensitve] case through python -m nushift.layout: exit 1, file and table named, no GDS."""
    root = _cell_copy(tmp_path, intent=CASES / "sensitve.toml")
    run = subprocess.run([sys.executable, "-m", "nushift.layout", "nu_lc_tcm"], cwd=root,
                         capture_output=True, text=True)
    assert run.returncode == 1, run.stderr
    assert "cells/nu_lc_tcm/nu_lc_tcm.toml: unknown table [sensitve]" in run.stderr
    assert not (root / "build").exists()


# ---- series stacks ------------------------------------------------------------------------

def _stack_cell(tmp_path, intent: str, old: str = "", new: str = ""):
    """A folder holding stack_cell with an intent from tests/cases/circuit, edited if asked."""
    text = (CASES / intent).read_text()
    if old:
        assert text.count(old) == 1
        text = text.replace(old, new)
    d = tmp_path / "cells/stack_cell"
    d.mkdir(parents=True)
    shutil.copy(CASES / "stack_cell.spice", d / "stack_cell.spice")
    (d / "stack_cell.toml").write_text(text)
    return tmp_path


def test_stacks_read_as_chains_with_their_strips_and_gates(tmp_path):
    c = circuit.load("stack_cell", _stack_cell(tmp_path, "stack_good.toml"))
    a, b = c.stacks
    assert (a.name, a.devices, a.kind, a.region) == ("A", ("XMA1", "XMA2", "XMA3"), "pmos", "ph")
    assert (a.strips, a.gates) == (("VDDH", "a1", "a2", "x"), ("a1", "a2", "x"))
    assert (b.strips, b.gates) == (("VDDH", "b1", "b2", "OUT"), ("a1", "a2", "x"))
    assert (a.w_nm, a.l_nm) == (1000, 130)
    assert {d.name: d.fingers for d in c.devices}["XMA2"] == 1


def test_a_stack_listed_from_its_other_end_reads_reversed(tmp_path):
    root = _stack_cell(tmp_path, "stack_good.toml", 'A = ["XMA1", "XMA2", "XMA3"]', 'A = ["XMA3", "XMA2", "XMA1"]')
    a = circuit.load("stack_cell", root).stacks[0]
    assert (a.strips, a.gates) == (("x", "a2", "a1", "VDDH"), ("x", "a2", "a1"))


@pytest.mark.parametrize("case, message", [
    ("stack_not_chain.toml", r"stack A: XMA1 and XMA3 are not a chain"),
    ("stack_mixed_widths.toml", r"stack N: XMN2 has W 2000 nm, XMN1 1000 nm"),
    ("stack_unknown_device.toml", r"stack A: XMA9 not in the schematic"),
    ("stack_inner_supply.toml", r"stack A: an inner node is the region's supply VDDH"),
    ("stack_two_fingers.toml", r"stack A: XMA2 has 2 fingers"),
    ("stack_twice.toml", r"XMA2 in two stacks"),
    ("stack_name_clash.toml", r"stack name XMN1 is also a device name"),
    ("stack_mixed_kind.toml", r"stack A: XMN1 has kind nmos, XMA3 pmos"),
])
def test_a_bad_stack_fails_naming_the_file(tmp_path, case, message):
    root = _stack_cell(tmp_path, case)
    with pytest.raises(circuit.CircuitError, match=rf"stack_cell\.toml: {message}"):
        circuit.load("stack_cell", root)


@pytest.mark.parametrize("old, new, message", [
    ('A = ["XMA1", "XMA2", "XMA3"]', 'A = "XMA1"', r"\[stacks\] must map"),
    ('A = ["XMA1", "XMA2", "XMA3"]', 'A = ["XMA1", 2]', r"\[stacks\] must map"),
    ('A = ["XMA1", "XMA2", "XMA3"]', 'A = ["XMA1"]', r"stack A: needs two or more devices"),
    ('A = ["XMA1", "XMA2", "XMA3"]', 'A = ["XMA1", "XMA2", "XMA1"]', r"stack A: lists a device twice"),
    ('[stacks]', '[stacks.A]', r"\[stacks\] must map"),
], ids=["string", "number", "one_device", "twice_in_one", "nested"])
def test_a_garbled_stacks_table_fails(tmp_path, old, new, message):
    root = _stack_cell(tmp_path, "stack_good.toml", old, new)
    with pytest.raises(circuit.CircuitError, match=rf"stack_cell\.toml: {message}"):
        circuit.load("stack_cell", root)


def _ptsm_edit(tmp_path, old="", new=""):
    d = tmp_path / "cells/nu_lc_ptsm"
    d.mkdir(parents=True)
    src = ROOT / "cells/nu_lc_ptsm"
    shutil.copy(src / "nu_lc_ptsm.spice", d / "nu_lc_ptsm.spice")
    text = (src / "nu_lc_ptsm.toml").read_text()
    assert old in text
    (d / "nu_lc_ptsm.toml").write_text(text.replace(old, new, 1))
    return tmp_path


def test_regions_that_share_kind_and_supply_take_their_listed_devices():
    c = circuit.load("nu_lc_ptsm", ROOT)
    region = {d.name: d.region for d in c.devices}
    assert [region[d] for d in ("XMNI", "XMN1", "XMN2")] == ["n1"] * 3
    assert [region[d] for d in ("XMND", "XMN5", "XMN6", "XMN7", "XMN8")] == ["n2"] * 5
    assert region["XMPI"] == "pl"
    assert {r.name: r.order for r in c.regions}["ph1"] == ("XMP4", "XMP3", "XMP2", "XMP1")


N2_LIST = 'devices = ["XMND", "XMN5", "XMN6", "XMN7", "XMN8"]'
N2_ORDER = 'order = ["XMN6", "XMND", "XMN8", "XMN5", "XMN7"]'


@pytest.mark.parametrize("old, new, message", [
    (N2_LIST, 'devices = ["XMND", "XMN5", "XMN6", "XMN7"]', r"XMN8 is in no list of the nmos regions on VSS"),
    (N2_LIST, 'devices = ["XMND", "XMN5", "XMN6", "XMN7", "XMN8", "XMN1"]', r"XMN1 listed in two regions"),
    (N2_LIST, 'devices = ["XMND", "XMN5", "XMN6", "XMN7", "XMN8", "XMN9"]',
     r"lists devices not in the schematic: XMN9"),
    (N2_LIST, 'devices = ["XMND", "XMN5", "XMN6", "XMN7", "XMN8", "XMPI"]',
     r"n2 lists XMPI, a pmos on VDDL, not a nmos on VSS"),
    (N2_LIST + "\n", "", r"n2: several nmos regions on VSS, so each must list its devices"),
    (N2_LIST, "devices = []", r"n2: devices must be a list of device names"),
    (N2_LIST, 'devices = "XMND"', r"n2: devices must be a list of device names"),
    ('[regions.pl]\nkind = "pmos"\nsupply = "VDDL"\n', '[regions.pl]\nkind = "pmos"\nsupply = "VDDL"\ndevices = ["XMPI"]\n',
     r"pl: devices is only for regions that share their kind and supply"),
    (N2_ORDER, 'order = ["XMN6", "XMND", "XMN8", "XMN5"]', r"n2: order must name each of its units"),
    (N2_ORDER, 'order = ["XMN6", "XMND", "XMN8", "XMN5", "XMN7", "XMN7"]', r"n2: order must name each of its units"),
    (N2_ORDER, 'order = ["XMN6", "XMND", "XMN8", "XMN5", "XMN7", "XMN1"]', r"n2: order must name each of its units"),
    (N2_ORDER, 'order = "XMN6"', r"n2: order must be a list"),
    (N2_ORDER, 'orders = ["XMN6", "XMND", "XMN8", "XMN5", "XMN7"]', r"n2: unknown key orders"),
], ids=["unlisted", "twice", "unknown", "wrong_kind", "list_missing", "list_empty", "list_string", "list_alone",
        "order_short", "order_twice", "order_other_region", "order_string", "order_misspelled"])
def test_a_bad_region_list_or_order_fails_naming_the_file(tmp_path, old, new, message):
    root = _ptsm_edit(tmp_path, old, new)
    with pytest.raises(circuit.CircuitError, match=rf"nu_lc_ptsm\.toml: .*{message}"):
        circuit.load("nu_lc_ptsm", root)


def test_a_pin_on_a_supply_of_other_cells_only_fails(tmp_path):
    """stack_cell has no VDDL port."""
    root = _stack_cell(tmp_path, "stack_good.toml", 'edge = "bottom", supply = "VDDH"',
                       'edge = "bottom", supply = "VDDL"')
    with pytest.raises(circuit.CircuitError,
                       match=r"stack_cell\.toml: \[pins\] IN: supply VDDL is no port of the cell"):
        circuit.load("stack_cell", root)


def test_a_region_order_names_a_stack_by_its_own_name(tmp_path):
    old = 'ph = { kind = "pmos", supply = "VDDH" }'
    root = _stack_cell(tmp_path, "stack_good.toml", old, old[:-2] + ', order = ["B", "A"] }')
    assert {r.name: r.order for r in circuit.load("stack_cell", root).regions}["ph"] == ("B", "A")
    root = _stack_cell(tmp_path / "members", "stack_good.toml", old,
                       old[:-2] + ', order = ["XMB1", "XMB2", "XMB3", "A"] }')
    with pytest.raises(circuit.CircuitError, match=r"stack_cell\.toml: \[regions\] ph: order must name each of its units"):
        circuit.load("stack_cell", root)
