"""The sign-off configuration's view paths and bias (review rows O1 and L5)."""

import tomllib
from pathlib import Path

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
