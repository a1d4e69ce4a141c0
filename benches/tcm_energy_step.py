"""Step check of benches/energy.sp on the extracted converters, each step against a tenth of it.

    python benches/tcm_energy_step.py                              # the deck's step, tt 25 C 250 mV
    python benches/tcm_energy_step.py --steps 1n 2n 5n --all
    python benches/tcm_energy_step.py --all --third        # and the third period against the second

The bench holds every converter; the tables give one of them (--cell, default nu_lc_tcm).
Each run has its own folder under /tmp and one ngspice thread, at most three at a time.
Needs PDK_ROOT and every converter's extracted netlist (make layouts).
"""
import argparse
import concurrent.futures
import re
import sys
import tempfile
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from nushift import kit as kitmod  # noqa: E402
from nushift import spice  # noqa: E402

BENCH = REPO / "benches" / "energy.sp"
CELLS = ["nu_lc_tcm", "nu_lc_pccm4"]
NETLISTS = [REPO / "build" / "extracted" / f"{cell}.spice" for cell in CELLS]
LIMITS = REPO / "signoff" / "nushift.limits.toml"
CORNER = "tt_025C_1v20_vddl0v25"
FIGURES = ["energy_per_cycle_fj", "q_vddh_fc", "q_vddl_fc", "swing_high_pct", "swing_low_pct"]
JOBS = 3
STEP_LINE = re.compile(r"(?m)^(\.param .*\btmax=)(\S+)(.*)$")


def deck_step(text: str) -> str:
    found = STEP_LINE.findall(text)
    if len(found) != 1:
        raise SystemExit(f"{BENCH}: {len(found)} .param lines set tmax, expected 1")
    return found[0][1]


def with_step(text: str, step: str) -> str:
    return STEP_LINE.sub(lambda m: m.group(1) + step + m.group(3), text)


def third_period(text: str) -> str:
    out, n = re.subn(r"\bt0=\{td\+period\}", "t0={td+2*period}", text)
    if n != 1:
        raise SystemExit(f"{BENCH}: {n} definitions of t0 as td+period, expected 1")
    return out


def seconds(text: str) -> float:
    scale = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
    m = re.fullmatch(r"(\d+\.?\d*(?:e-?\d+)?)([munp]?)s?", text, re.I)
    if m is None:
        raise SystemExit(f"a step such as 1n or 2e-9 is expected, not {text!r}")
    return float(m.group(1)) * scale[m.group(2).lower()]


def run_one(folder, text, corner, kit, cell):
    log = spice.run(folder, spice.deck(text, corner, kit, NETLISTS), kit)
    printed = spice.figures(log, [f"{cell}_{name}" for name in FIGURES]
                            + ["tran_max_step_s", "tran_points"])
    figs = {name: printed[f"{cell}_{name}"] for name in FIGURES}
    figs.update(tran_max_step_s=printed["tran_max_step_s"], tran_points=printed["tran_points"])
    figs["analysis_s"] = spice.analysis_s(log)
    return figs


def deviation(a: float, b: float) -> float:
    return 100 * (a / b - 1)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", nargs="+", default=[CORNER])
    ap.add_argument("--all", action="store_true", help="every corner of the limits file")
    ap.add_argument("--steps", nargs="+", help="maximum steps to try (default: the deck's)")
    ap.add_argument("--third", action="store_true",
                    help="also measure the third period, at the deck's step")
    ap.add_argument("--cell", default="nu_lc_tcm", choices=CELLS)
    args = ap.parse_args(argv)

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
    steps = [seconds(s) for s in (args.steps or [deck_step(text)])]
    top = Path(tempfile.mkdtemp(prefix="nushift_energy_step_", dir="/tmp"))
    jobs = [(c, s, k) for c in names for s in steps for k in (1, 10)]
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        futures = {(c, s, k): pool.submit(run_one, top / f"{c}_{s:g}_{k}",
                                          with_step(text, f"{s / k:g}"), corners[c], kit, args.cell)
                   for c, s, k in jobs}
        if args.third:
            for c in names:
                futures[(c, "second")] = pool.submit(run_one, top / f"{c}_second", text,
                                                     corners[c], kit, args.cell)
                futures[(c, "third")] = pool.submit(run_one, top / f"{c}_third",
                                                    third_period(text), corners[c], kit,
                                                    args.cell)
        results = {job: f.result() for job, f in futures.items()}

    print("| corner | max step (ns) | energy (fJ) | Q VDDH (fC) | Q VDDL (fC) | swing high (%) | "
          "swing low (%) | points | analysis time (s) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for c, s, k in jobs:
        f = results[(c, s, k)]
        print(f"| {c} | {f['tran_max_step_s'] * 1e9:g} | {f['energy_per_cycle_fj']:.2f} | "
              f"{f['q_vddh_fc']:.3f} | {f['q_vddl_fc']:.4f} | {f['swing_high_pct']:.2f} | "
              f"{f['swing_low_pct']:.2f} | {f['tran_points']:.0f} | {f['analysis_s']:.2f} |")

    print("\n| corner | max step (ns) | energy | Q VDDH | Q VDDL | swing high | swing low |")
    print("|---|---|---|---|---|---|---|")
    for c in names:
        for s in steps:
            a, b = results[(c, s, 1)], results[(c, s, 10)]
            print(f"| {c} | {s * 1e9:g} against {s * 1e8:g} | "
                  + " | ".join(f"{deviation(a[k], b[k]):+.3f} %" for k in FIGURES) + " |")
    if args.third:
        print("\n| corner | periods | energy | Q VDDH | Q VDDL | swing high | swing low |")
        print("|---|---|---|---|---|---|---|")
        for c in names:
            a, b = results[(c, "third")], results[(c, "second")]
            print(f"| {c} | third against second | "
                  + " | ".join(f"{deviation(a[k], b[k]):+.3f} %" for k in FIGURES) + " |")
    print(f"\nrun folders: {top}")


if __name__ == "__main__":
    main()
