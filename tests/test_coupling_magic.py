"""The load estimate's coupling law against Magic's own extraction of two parallel wires."""

import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from nushift import kit as kitmod
from nushift import layout, place, template

LENGTH_NM = 10_000
MAGICRC = "libs.tech/magic/ihp-sg13g2.magicrc"


def extract_pair(folder: Path, kit, metal: str, width_nm: int, spacing_nm: int) -> float:
    """Magic's capacitance between two parallel wires A and B, in fF."""
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("pair")
    drawing, text = ly.layer(*kit.layer(metal)), ly.layer(*kit.layer(metal, "text"))
    for name, x in (("A", 0), ("B", width_nm + spacing_nm)):
        top.shapes(drawing).insert(kdb.Box(x, 0, x + width_nm, LENGTH_NM))
        top.shapes(text).insert(kdb.Text(name, kdb.Trans(x + width_nm // 2, LENGTH_NM // 2)))
    folder.mkdir(parents=True)
    ly.write(str(folder / "pair.gds"))
    (folder / "extract.tcl").write_text("gds read pair.gds\nload pair\nselect top cell\nextract all\n"
                                        "ext2spice cthresh 0\next2spice\nquit -noprompt\n")
    proc = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.root / MAGICRC), "extract.tcl"],
                          cwd=folder, capture_output=True, text=True)
    netlist = folder / "pair.spice"
    if proc.returncode != 0 or not netlist.is_file():
        pytest.fail(f"magic failed in {folder}: {proc.stderr[-500:]}")
    found = [float(m[1]) for m in re.finditer(r"(?m)^C\d+ (?:A B|B A) (\S+?)f?$", netlist.read_text())]
    assert len(found) == 1, netlist.read_text()
    return found[0]


@pytest.mark.parametrize("metal, layer, spacing_nm", [
    ("Metal2", 2, 280), ("Metal2", 2, 760), ("Metal2", 2, 1240), ("Metal1", 1, 220), ("Metal1", 1, 700),
])
def test_side_coupling_matches_magic(tmp_path, metal, layer, spacing_nm):
    """Within 5 %, so a factor of two or the offset's sign turned round is caught. Magic gives
    4 % less than the law for Metal1 at its least spacing, 0.22 um, and within 1.2 % elsewhere."""
    kit = kitmod.load()
    t = template.load()
    cell = layout.circuit.load("nu_lc_tcm")
    coupling = layout.coupling(t, cell)
    width_nm = coupling.m1_width_nm if layer == 1 else coupling.m2_width_nm
    magic_ff = extract_pair(tmp_path / "run", kit, metal, width_nm, spacing_nm)
    law_ff = place.side_af_um(coupling, layer, width_nm + spacing_nm) * LENGTH_NM / 1e6
    assert law_ff == pytest.approx(magic_ff, rel=0.05)
