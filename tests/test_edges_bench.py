"""benches/edges.sp measures what it says: checked with an ideal stand-in of known edges.

The stand-in (tests/cases/benches/switch_dut.sp) charges OUT through rup and discharges it
through rdn into 10 nF, so the delays are R C ln 2 and the slews R C ln 9 in closed form. The bench's
load (10 fF) is a millionth of that and is ignored in the hand figures.
"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
C_F = 10e-9


def run_bench(tmp_path, rup, rdn, vdd=1.2, vddl=0.25):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the bench check cannot run")
    deck = (ROOT / "benches/edges.sp").read_text().splitlines()
    stub = (ROOT / "tests/cases/benches/switch_dut.sp").read_text()
    # signoff supplies vdd, vddl and the cell; here the test does, after the title line.
    lines = [deck[0], f".param vdd={vdd} vddl={vddl}", stub.replace(".param rup=1k rdn=2k",
             f".param rup={rup} rdn={rdn}")] + deck[1:]
    (tmp_path / "edges.sp").write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", "edges.sp"], cwd=tmp_path, capture_output=True,
                         text=True)
    out = run.stdout + run.stderr
    figures = {}
    for m in re.finditer(r"^(\w+)\s*=\s*(\S+)", out, re.M):
        figures[m.group(1).lower()] = m.group(2)
    # A measure that cannot trigger prints ".meas tran NAME ... failed!" instead.
    for m in re.finditer(r"^ *\.meas \w+ (\w+) .*failed!", out, re.M):
        figures[m.group(1).lower()] = "failed"
    return figures


def _f(figures, name):
    return float(figures[name])


@pytest.mark.parametrize("rup, rdn", [(1e3, 2e3), (2e3, 1e3)])
def test_delays_slews_and_mismatch_match_the_hand_figures(tmp_path, rup, rdn):
    """Both orders: the slower edge may be either, and the mismatch is the same 66.7 %."""
    f = run_bench(tmp_path, rup, rdn)
    assert _f(f, "tpd_rise_s") == pytest.approx(rup * C_F * math.log(2), rel=0.02)
    assert _f(f, "tpd_fall_s") == pytest.approx(rdn * C_F * math.log(2), rel=0.02)
    assert _f(f, "slew_rise_s") == pytest.approx(rup * C_F * math.log(9), rel=0.02)
    assert _f(f, "slew_fall_s") == pytest.approx(rdn * C_F * math.log(9), rel=0.02)
    hand = 100 * abs(rup - rdn) / (0.5 * (rup + rdn))
    assert _f(f, "delay_mismatch_pct") == pytest.approx(hand, abs=1.0)
    assert _f(f, "slew_mismatch_pct") == pytest.approx(hand, abs=1.0)


def test_a_cell_that_never_switches_fails_the_measure(tmp_path):
    """No edge: ngspice reports the measures as failed, never as a zero mismatch."""
    f = run_bench(tmp_path, 1e3, 2e3, vddl=0.0)
    assert f.get("tpd_rise_s") == "failed"
    assert f.get("delay_mismatch_pct") in (None, "failed")
