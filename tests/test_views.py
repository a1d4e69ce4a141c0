"""The sign-off configuration's view paths and bias (review rows O1 and L5)."""

import re
import tomllib
from pathlib import Path

from conftest import CELLS, CHARACTERISED

ROOT = Path(__file__).resolve().parents[1]


def _config():
    return tomllib.loads((ROOT / "signoff/nushift.toml").read_text())


def test_rebuilt_compares_committed_with_built():
    """Generators write under build/; the committed copies are only ever compared with them."""
    for entry in _config()["rebuilt"]:
        assert not entry["committed"].startswith("build/"), entry
        assert entry["built"].startswith("build/"), entry
        assert entry["committed"] != entry["built"]
    lib = _config()["library"]
    for key in ("layout", "verilog"):
        assert lib[key].startswith("build/"), key
    assert all(p.startswith("build/") for p in lib["lef"])


def test_bias_names_the_two_supplies():
    """signoff knows only VDD/VCC/VPWR by name: VDDH is the corner's vdd, VDDL its vddl."""
    assert _config()["library"]["bias"] == {"VDDL": "vddl", "VDDH": "vdd"}
    limits = tomllib.loads((ROOT / "signoff/nushift.limits.toml").read_text())
    assert all("vddl" in c["params"] for c in limits["corner"])


def _make_list(name):
    text = (ROOT / "Makefile").read_text()
    m = re.search(rf"(?m)^{name} := (.*)$", text)
    assert m, f"no {name} in the Makefile"
    return m.group(1).split()


def test_the_tests_cover_every_cell_of_the_library_and_of_the_makefile():
    assert CELLS == _config()["library"]["cells"] == _make_list("CELLS")
    assert CHARACTERISED == _make_list("CHARACTERISED")


def test_every_characterised_cell_has_its_committed_views():
    """A library user finds each characterised cell in every corner's Liberty and in verilog/."""
    corners = tomllib.loads((ROOT / "signoff/nushift.limits.toml").read_text())["corner"]
    for corner in corners:
        text = (ROOT / "lib" / f"nushift_{corner['name']}.lib").read_text()
        assert re.findall(r"(?m)^  cell \((\w+)\)", text) == CHARACTERISED, corner["name"]
    for cell in CHARACTERISED:
        verilog = (ROOT / "verilog" / f"{cell}.v").read_text()
        assert re.search(rf"(?m)^module {cell} \(IN, OUT\);$", verilog), cell
