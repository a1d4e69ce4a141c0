"""Step check of benches/edges.sp on the extracted converters, at chosen corners.

Runs versions of the bench at each corner, each in its own folder under /tmp with one
ngspice thread, and prints one table line per run:

  1ns          the bench as it ran before the step was set per corner: period 200 us,
               .tran 1n with no maximum step, ngspice's default tolerances
  rule_200u    the per-corner step rule and tolerances, with the period held at 200 us
  deck         benches/edges.sp as committed
  period_x2    the deck with twice its period, to show the cell settles within one
  fine         the deck with a step 200 times shorter (10000 steps per expected edge)
  default_tol  the deck with ngspice's default chgtol and abstol, as it ran until the
               coupling-aware layout

    python benches/edges_step.py                             # ss, -40 C, 250 mV
    python benches/edges_step.py --corners tt_025C_1v20_vddl0v25 ss_125C_1v08_vddl0v50
    python benches/edges_step.py --all --versions deck fine
    python benches/edges_step.py --cell nu_lc_pccm4

The bench holds every converter; the table gives one of them (--cell, default nu_lc_tcm).
Needs PDK_ROOT and every converter's extracted netlist (make layouts).
"""
import argparse
import concurrent.futures
import os
import re
import sys
import tempfile
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from nushift import kit as kitmod  # noqa: E402
from nushift import spice  # noqa: E402

BENCH = REPO / "benches" / "edges.sp"
CELLS = ["nu_lc_tcm", "nu_lc_pccm4"]
NETLISTS = [REPO / "build" / "extracted" / f"{cell}.spice" for cell in CELLS]
LIMITS = REPO / "signoff" / "nushift.limits.toml"
FIGURES = ["tpd_rise_s", "tpd_fall_s", "slew_rise_s", "slew_fall_s",
           "delay_mismatch_pct", "slew_mismatch_pct"]
VERSIONS = ["1ns", "rule_200u", "deck", "period_x2", "fine", "default_tol"]


def edit(text, old, new):
    """Replace one line of the bench; a line it no longer has is an error."""
    out, n = re.subn("(?m)^" + re.escape(old) + "$", new, text)
    if n != 1:
        raise SystemExit(f"{BENCH}: {n} lines read {old!r}")
    return out


def version(text, name):
    if name == "deck":
        return text
    if name == "fine":
        return edit(text, "let tmax = edge / 50", "let tmax = edge / 10000")
    if name == "period_x2":
        return edit(text, "let period = 20 * edge", "let period = 40 * edge")
    if name == "default_tol":
        return edit(text, ".option reltol=1e-4 trtol=1 chgtol=1e-18 abstol=1e-15", ".option reltol=1e-4 trtol=1")
    if name == "rule_200u":
        return edit(text, "let period = 20 * edge", "let period = 200e-6")
    if name == "1ns":
        start, end = text.index("\n.option reltol"), text.index(".endc\n") + len(".endc\n")
        control = ("\n.tran 1n {t0+period}\n.control\nrun\nlet points = length(time)\n"
                   "echo \"tran_points = $&points\"\nrusage time\nquit\n.endc\n")
        return text[:start] + control + text[end:]
    raise ValueError(name)


def run_one(folder, text, corner, kit, cell):
    log = spice.run(folder, spice.deck(text, corner, kit, NETLISTS), kit)
    printed = spice.figures(log, [f"{cell}_{name}" for name in FIGURES] + ["tran_points"])
    figs = {name: printed[f"{cell}_{name}"] for name in FIGURES}
    figs["tran_points"] = printed["tran_points"]
    figs["analysis_s"] = spice.analysis_s(log)
    return figs


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", nargs="+", default=["ss_m40C_1v08_vddl0v25"])
    ap.add_argument("--all", action="store_true", help="every corner of the limits file")
    ap.add_argument("--versions", nargs="+", default=VERSIONS, choices=VERSIONS)
    ap.add_argument("--cell", default="nu_lc_tcm", choices=CELLS)
    args = ap.parse_args()

    for netlist in NETLISTS:
        if not netlist.is_file():
            raise SystemExit(f"{netlist} is missing: run make layouts")
    kit = kitmod.load()
    corners = spice.corners(LIMITS)
    names = sorted(corners) if args.all else args.corners
    for name in names:
        if name not in corners:
            raise SystemExit(f"{LIMITS}: no corner {name}")

    text = BENCH.read_text()
    top = Path(tempfile.mkdtemp(prefix="nushift_edges_step_", dir="/tmp"))
    jobs = [(c, v) for c in names for v in args.versions]
    with concurrent.futures.ThreadPoolExecutor(os.cpu_count()) as pool:
        futures = {job: pool.submit(run_one, top / f"{job[0]}_{job[1]}", version(text, job[1]),
                                    corners[job[0]], kit, args.cell) for job in jobs}
        results = {job: f.result() for job, f in futures.items()}

    print("| corner | version | rise delay (ns) | fall delay (ns) | rise slew (ns) | "
          "fall slew (ns) | delay mismatch (%) | slew mismatch (%) | points | analysis time (s) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for c, v in jobs:
        f = results[(c, v)]
        print(f"| {c} | {v} | {f['tpd_rise_s'] * 1e9:.2f} | {f['tpd_fall_s'] * 1e9:.2f} | "
              f"{f['slew_rise_s'] * 1e9:.3f} | {f['slew_fall_s'] * 1e9:.3f} | "
              f"{f['delay_mismatch_pct']:.1f} | {f['slew_mismatch_pct']:.1f} | "
              f"{f['tran_points']:.0f} | {f['analysis_s']:.1f} |")

    pairs = [("rule_200u", "1ns"), ("deck", "period_x2"), ("deck", "fine")]
    print("\n| corner | versions | rise delay | fall delay | rise slew | fall slew |")
    print("|---|---|---|---|---|---|")
    for c in names:
        for a, b in pairs:
            if (c, a) in results and (c, b) in results:
                fa, fb = results[(c, a)], results[(c, b)]
                devs = [100 * (fa[k] / fb[k] - 1) for k in FIGURES[:4]]
                print(f"| {c} | {a} against {b} | " + " | ".join(f"{d:+.2f} %" for d in devs)
                      + " |")
    print(f"\nrun folders: {top}")


if __name__ == "__main__":
    main()
