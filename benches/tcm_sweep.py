"""First-sizing sweep of nu_lc_tcm on benches/tcm_convert.sp.

Each row of SIZINGS overrides device widths of cells/nu_lc_tcm/nu_lc_tcm.spice (the row
"chosen" is the committed schematic as it stands); each row runs at each corner in its own
folder under /tmp through nushift.spice (the kit's osdi lines and one ngspice thread per
run, three runs at a time), and one table line is printed per row.

    python benches/tcm_sweep.py                      # the sweep table, tt and ss at 250 mV
    python benches/tcm_sweep.py --chosen --corners ss_m40C_1v08 sf_m40C_1v32 --detail

Needs PDK_ROOT.
"""
import argparse
import pathlib
import re
import sys
import tempfile

REPO = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from nushift import kit as kitmod  # noqa: E402
from nushift import spice  # noqa: E402

BENCH = REPO / "benches" / "tcm_convert.sp"
CELL = REPO / "cells" / "nu_lc_tcm" / "nu_lc_tcm.spice"
VDDL_V = 0.25
FIGURES = ["tpd_rise", "tpd_fall", "slew_rise", "slew_fall", "out_min_hi", "out_max_hi",
           "out_min_lo", "out_max_lo"]

# name: (section of cornerMOSlv.lib, temperature C, VDDH V, period s, max time step s).
# The period scales with the corner's current at 250 mV (ss, -40 C: about 1/280 of tt, 25 C);
# the step is about 1/10 of OUT's 10-90 slew there, so slews are read to a few percent.
CORNERS = {
    "tt_025C_1v20": ("mos_tt", 25, 1.20, 4e-6, 0.2e-9),
    "ss_m40C_1v08": ("mos_ss", -40, 1.08, 400e-6, 10e-9),
    # mos_sf is "Slow n, Fast p" in the kit's corner library: the pull-downs fight a strong mirror
    "sf_m40C_1v32": ("mos_sf", -40, 1.32, 400e-6, 4e-9),
}

# name: {device: width_um}; devices not named keep the schematic's width. The rows retrace
# the first sizing: start, then the input inverter, the mirror gain and XMN2 in turn.
SIZINGS = {
    "start": {"XMPI": 0.5, "XMNI": 0.5, "XMN1": 2.0, "XMN2": 2.0, "XMP1": 0.5, "XMP2": 0.5,
              "XMN3": 0.74, "XMP3": 1.12},
    "mirror_x4": {"XMPI": 0.5, "XMNI": 0.5, "XMN1": 1.0, "XMN2": 1.0, "XMP1": 0.3, "XMP2": 1.2,
                  "XMN3": 0.74, "XMP3": 1.12},
    "inv_1.0/1.5": {"XMPI": 1.0, "XMNI": 1.5, "XMN1": 1.0, "XMN2": 2.0, "XMP1": 0.3,
                    "XMP2": 1.2, "XMN3": 0.74, "XMP3": 1.12},
    "inv_3/1.5_k3": {"XMPI": 3.0, "XMNI": 1.5, "XMN1": 1.0, "XMN2": 3.0, "XMP1": 0.3,
                     "XMP2": 0.9, "XMN3": 0.3, "XMP3": 1.12},
    "inv_3/1.5_k2": {"XMPI": 3.0, "XMNI": 1.5, "XMN1": 2.0, "XMN2": 3.0, "XMP1": 0.3,
                     "XMP2": 0.6, "XMN3": 0.3, "XMP3": 0.6},
    "inv_4.5/1.5": {"XMPI": 4.5, "XMNI": 1.5, "XMN1": 2.0, "XMN2": 3.0, "XMP1": 0.3,
                    "XMP2": 0.6, "XMN3": 0.3, "XMP3": 0.3},
    "inv_6/3": {"XMPI": 6.0, "XMNI": 3.0, "XMN1": 2.0, "XMN2": 3.0, "XMP1": 0.3, "XMP2": 0.6,
                "XMN3": 0.3, "XMP3": 0.3},
    "inv_6/1.5_n2_1.5": {"XMPI": 6.0, "XMNI": 1.5, "XMN1": 2.0, "XMN2": 1.5, "XMP1": 0.3,
                         "XMP2": 0.6, "XMN3": 0.3, "XMP3": 0.3},
    "inv_6/2_n1_2.5": {"XMPI": 6.0, "XMNI": 2.0, "XMN1": 2.5, "XMN2": 3.0, "XMP1": 0.3,
                       "XMP2": 0.6, "XMN3": 0.3, "XMP3": 0.3},
    "inv_6/1.5_k1.5": {"XMPI": 6.0, "XMNI": 1.5, "XMN1": 2.0, "XMN2": 3.0, "XMP1": 0.3,
                       "XMP2": 0.45, "XMN3": 0.3, "XMP3": 0.3},
    "inv_9/2_k1": {"XMPI": 9.0, "XMNI": 2.0, "XMN1": 3.0, "XMN2": 3.0, "XMP1": 0.3,
                   "XMP2": 0.3, "XMN3": 0.3, "XMP3": 0.3},
    "chosen": {},
}
DEVICES = ["XMPI", "XMNI", "XMN1", "XMN2", "XMP1", "XMP2", "XMN3", "XMP3", "XMN4", "XMP4"]


def cell_variant(text, widths_um):
    """The cell's schematic with the widths of the named devices replaced."""
    out, seen = [], set()
    for line in text.splitlines():
        name = line.split(maxsplit=1)[0] if line.strip() else ""
        if name in widths_um:
            line = re.sub(r"\bw=\S+", "w=%.2fu" % widths_um[name], line)
            seen.add(name)
        out.append(line)
    if seen != set(widths_um):
        raise ValueError("%s: no device %s" % (CELL, sorted(set(widths_um) - seen)))
    return "\n".join(out) + "\n"


def bench_variant(text, corner, cell_path, model_lib):
    """The bench with its corner block and DUT include pointed at this run."""
    section, temp_c, vddh_v, period_s, tmax_s = CORNERS[corner]
    for pattern, line in [
        (r"^\.lib cornerMOSlv\.lib \S+$", ".lib %s %s" % (model_lib, section)),
        (r"^\.temp \S+$", ".temp %g" % temp_c),
        (r"^\.param vddh_v=\S+ vddl_v=\S+$", ".param vddh_v=%.2f vddl_v=%.2f" % (vddh_v, VDDL_V)),
        (r"^\.param period_s=\S+ tmax_s=\S+$", ".param period_s=%g tmax_s=%g" % (period_s, tmax_s)),
        (r"^\.include \S*nu_lc_tcm\.spice$", ".include " + str(cell_path)),
    ]:
        # a line the bench no longer has would leave the run silently at the deck's default
        text, n = re.subn("(?m)" + pattern, line, text)
        if n != 1:
            raise ValueError("%s: %d lines match %s" % (BENCH, n, pattern))
    return text


def widths_um(cell_text):
    """Device name -> width in um, read from the w= of each device line."""
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"(?m)^(X\w+) .*\bw=([0-9.]+)u\b", cell_text)}


def deck_job(top, sizing, corner, kit):
    """Run folder and deck of one run; the cell variant sits beside the run folders."""
    cell_path = top / ("%s.spice" % sizing.replace("/", "_"))
    if not cell_path.exists():
        cell_path.write_text(cell_variant(CELL.read_text(), SIZINGS[sizing]))
    folder = top / ("%s_%s" % (sizing.replace("/", "_"), corner))
    return folder, bench_variant(BENCH.read_text(), corner, cell_path, kit.model_lib())


def converted(figs, corner):
    """OUT passes 10% and 90% of VDDH in each half period, and follows IN within the
    half period (an inverted OUT would pass the swing test with delays past it)."""
    if None in figs.values():
        return False
    vddh_v, half_s = CORNERS[corner][2], CORNERS[corner][3] / 2
    lo, hi = 0.1 * vddh_v, 0.9 * vddh_v
    return all([figs["out_min_hi"] < lo, figs["out_max_hi"] > hi,
                figs["out_min_lo"] < lo, figs["out_max_lo"] > hi,
                figs["tpd_rise"] < half_s, figs["tpd_fall"] < half_s])


def ns(value_s):
    return "failed" if value_s is None else "%.1f" % (value_s * 1e9)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--chosen", action="store_true", help="only the committed schematic")
    ap.add_argument("--corners", nargs="+", default=["tt_025C_1v20", "ss_m40C_1v08"],
                    choices=sorted(CORNERS))
    ap.add_argument("--detail", action="store_true", help="print every figure of every run")
    ap.add_argument("--jobs", type=int, default=3, help="ngspice runs at a time")
    args = ap.parse_args()
    sizings = ["chosen"] if args.chosen else list(SIZINGS)
    kit = kitmod.load()
    top = pathlib.Path(tempfile.mkdtemp(prefix="nushift_tcm_sweep_", dir="/tmp"))
    jobs = {(s, c): deck_job(top, s, c, kit) for s in sizings for c in args.corners}
    logs = spice.run_all(jobs, kit, args.jobs)
    results = {job: spice.figures_or_failed(log, FIGURES) for job, log in logs.items()}

    cell = CELL.read_text()
    head = ["sizing"] + DEVICES + ["%s %s" % (c, k) for c in args.corners
                                   for k in ("rise_ns", "fall_ns", "converted")]
    print("widths in um, l = 0.13 um; delays IN 50%% to OUT 50%%, VDDL %.2f V" % VDDL_V)
    print("| " + " | ".join(head) + " |")
    print("|" + "---|" * len(head))
    for s in sizings:
        w = widths_um(cell_variant(cell, SIZINGS[s]))
        row = [s] + ["%.2f" % w[d] for d in DEVICES]
        for c in args.corners:
            f = results[(s, c)]
            row += [ns(f["tpd_rise"]), ns(f["tpd_fall"]),
                    "yes" if converted(f, c) else "no"]
        print("| " + " | ".join(row) + " |")
    if args.detail:
        for (s, c), f in results.items():
            print("\n%s at %s (VDDL %.2f V)" % (s, c, VDDL_V))
            for k, v in f.items():
                unit = "_v" if k.startswith("out_") else "_ns"
                print("%s%s = %s" % (k, unit, "failed" if v is None else
                                     ("%.4f" % v if unit == "_v" else "%.1f" % (v * 1e9))))
            if None not in f.values():
                print("rise_minus_fall_ns = %.1f" % ((f["tpd_rise"] - f["tpd_fall"]) * 1e9))
                print("rise_over_fall = %.3f" % (f["tpd_rise"] / f["tpd_fall"]))
    print("\nrun folders: %s" % top)


if __name__ == "__main__":
    main()
