"""Interpolation error of candidate Liberty slew axes on the extracted nu_lc_tcm.

Runs the characteriser's table decks on a fine axis of 25 input slews, 0.03 to 3 expected
edges at 24 a factor of 100, at every grid load, and reads each coarser axis made of every
n-th of those slews (two, three, four and six a decade) as STA would: linear in slew between
its grid points. Prints the worst error over the fine points that fall between grid points.

    python benches/slew_axis.py --all -j 4
    python benches/slew_axis.py --corners ss_125C_1v08_vddl0v50

Needs PDK_ROOT and build/extracted/nu_lc_tcm.spice (make nu_lc_tcm-extracted).
"""
import argparse
import concurrent.futures
import sys
import tempfile
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from nushift import characterise as char  # noqa: E402
from nushift import kit as kitmod  # noqa: E402
from nushift import spice  # noqa: E402

NETLIST = REPO / "build" / "extracted" / "nu_lc_tcm.spice"
LIMITS = REPO / "signoff" / "nushift.limits.toml"
FINE = 25
# every n-th fine slew, and the name of the axis it makes
AXES = {6: "two a decade", 4: "three a decade", 3: "four a decade", 2: "six a decade"}
# fine slews a table deck runs, so a corner's decks share the pool
SLEWS_PER_DECK = 5
FIGURES = [("d", "rise", "rise delay"), ("d", "fall", "fall delay"),
           ("s", "rise", "rise slew"), ("s", "fall", "fall slew")]


def run(job, kit):
    return spice.figures(spice.run(job.folder, job.deck, kit), job.names)


def sweep(name, corner, kit, folder, pool):
    """(edge, fine slews, loads, {(kind, edge, i, j): value})"""
    edge_s = char.reference_edge_s(corner, kit, folder / "reference", "VDDL")
    slews = [edge_s * 0.03 * 100 ** (k / (FINE - 1)) for k in range(FINE)]
    loads = list(char.LOADS_F)
    futures = {}
    for edge in ("rise", "fall"):
        for first in range(0, FINE, SLEWS_PER_DECK):
            part = slews[first:first + SLEWS_PER_DECK]
            job = char.table_deck("nu_lc_tcm", corner, kit, NETLIST, edge, edge_s, part, loads,
                                  "VDDL")
            job.folder = folder / f"{edge}_{first:02d}"
            futures[(edge, first, len(part))] = pool.submit(run, job, kit)
    values = {}
    for (edge, first, count), future in futures.items():
        found = future.result()
        for i in range(count):
            for j in range(len(loads)):
                for kind in ("d", "s"):
                    values[(kind, edge, first + i, j)] = found[f"{kind}_{i}_{j}"]
    return edge_s, slews, loads, values


def worst_errors(slews, loads, values, every):
    """figure name -> (error in percent of the simulated value, slew, load) of largest size"""
    grid = list(range(0, FINE, every))
    out = {}
    for kind, edge, label in FIGURES:
        worst = None
        for k in range(FINE):
            if k in grid:
                continue
            low = max(g for g in grid if g < k)
            high = min(g for g in grid if g > k)
            u = (slews[k] - slews[low]) / (slews[high] - slews[low])
            for j, load in enumerate(loads):
                read = (values[(kind, edge, low, j)] * (1 - u)
                        + values[(kind, edge, high, j)] * u)
                error = 100 * (read / values[(kind, edge, k, j)] - 1)
                if worst is None or abs(error) > abs(worst[0]):
                    worst = (error, slews[k], load)
        out[label] = worst
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", nargs="+", default=["ss_125C_1v08_vddl0v50"])
    ap.add_argument("--all", action="store_true", help="every corner of the limits file")
    ap.add_argument("-j", "--jobs", type=int, default=4)
    args = ap.parse_args()

    if not NETLIST.is_file():
        raise SystemExit(f"{NETLIST} is missing: run make nu_lc_tcm-extracted")
    if any((FINE - 1) % n for n in AXES):
        raise SystemExit(f"{FINE} fine slews do not hold every axis")
    kit = kitmod.load()
    corners = spice.corners(LIMITS)
    names = list(corners) if args.all else args.corners
    for name in names:
        if name not in corners:
            raise SystemExit(f"{LIMITS}: no corner {name}")

    top = Path(tempfile.mkdtemp(prefix="nushift_slew_axis_", dir="/tmp"))
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool, \
            concurrent.futures.ThreadPoolExecutor(len(names)) as outer:
        futures = {name: outer.submit(sweep, name, corners[name], kit, top / name, pool)
                   for name in names}
        results = {name: f.result() for name, f in futures.items()}

    labels = [label for _, _, label in FIGURES]
    print("| corner | axis | slews | neighbours apart | " + " | ".join(labels) + " |")
    print("|---|---|---|---|" + "---|" * len(labels))
    for name in names:
        edge_s, slews, loads, values = results[name]
        for every, axis in AXES.items():
            worst = worst_errors(slews, loads, values, every)
            cells = [f"{e:+.2f} % ({s * 1e9:.3g} ns, {c * 1e15:g} fF)"
                     for e, s, c in (worst[label] for label in labels)]
            print(f"| {name} | {axis} | {(FINE - 1) // every + 1} | "
                  f"{slews[every] / slews[0]:.3g} | " + " | ".join(cells) + " |")
    print(f"\nrun folders: {top}")


if __name__ == "__main__":
    main()
