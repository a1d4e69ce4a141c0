"""Pin positions of nu_lc_tcm against its edge rows, on the extracted netlist of each layout.

    python benches/pin_sweep.py 6.72/14.40 8.64/15.36      # IN/OUT x in um, one layout each

Each pair is built in its own copy of the project under build/study/pin_positions/ as
benches/tcm_sizing.py builds a sizing, and simulated there with the edge bench at every corner
and the 1 MHz bench at tt, 25 C, 250 mV. Prints a Markdown table.
"""
import argparse
import concurrent.futures
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tcm_sizing  # noqa: E402

tcm_sizing.TOP = tcm_sizing.REPO / "build" / "study" / "pin_positions"
from nushift import kit as kitmod, spice  # noqa: E402


def intent_with(text: str, x_in: str, x_out: str) -> str:
    for pin, x in (("IN", x_in), ("OUT", x_out)):
        text, n = re.subn(rf"(?m)^{pin} = \{{ x_um = [\d.]+", f"{pin} = {{ x_um = {x}", text)
        if n != 1:
            raise tcm_sizing.SizingError(f"{tcm_sizing.INTENT}: {n} lines for pin {pin}")
    return text


def one(pair: tuple[str, str], corners: dict, kit, sources: str) -> dict:
    x_in, x_out = pair
    folder = tcm_sizing.TOP / f"in{x_in}_out{x_out}"
    intent = intent_with(tcm_sizing.INTENT.read_text(), x_in, x_out)
    netlist = tcm_sizing.build(folder, tcm_sizing.SCHEMATIC.read_text(), intent, sources)
    return tcm_sizing.simulate(folder, folder / "cells" / tcm_sizing.CELL / f"{tcm_sizing.CELL}.spice",
                               netlist, corners, kit)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("pairs", nargs="+", help="IN/OUT pin x in um, such as 6.72/14.40")
    parser.add_argument("-j", type=int, default=2, help="layouts built and simulated at once")
    args = parser.parse_args(argv)
    pairs = []
    for text in args.pairs:
        if not re.fullmatch(r"\d+\.\d\d/\d+\.\d\d", text):
            parser.error(f"pair '{text}' is not IN/OUT in um with two decimals")
        pairs.append(tuple(text.split("/")))
    kit = kitmod.load()
    corners = spice.corners(tcm_sizing.LIMITS)
    limits = tcm_sizing.spec_limits()
    sources = tcm_sizing.sources_text()
    with concurrent.futures.ThreadPoolExecutor(args.j) as pool:
        results = list(pool.map(lambda p: one(p, corners, kit, sources), pairs))

    names = list(corners)
    print("| IN, OUT (um) | figure | " + " | ".join(names) + " |")
    print("|---|---|" + "---|" * len(names))
    for (x_in, x_out), result in zip(pairs, results):
        for figure, label in (("delay_mismatch_pct", "delay mismatch (%)"),
                              ("slew_mismatch_pct", "slew mismatch (%)")):
            cells = []
            for name in names:
                value = result["edges"][name][figure]
                miss = " (miss)" if value is None or value > limits[figure] else ""
                cells.append("failed" if value is None else f"{value:.1f}{miss}")
            print(f"| {x_in}, {x_out} | {label} | " + " | ".join(cells) + " |")
        energy = result["energy"]["energy_ext_j"]
        print(f"| {x_in}, {x_out} | energy per 1 MHz cycle at {tcm_sizing.ENERGY_CORNER} (fJ) | "
              f"{energy * 1e15:.1f} |" + " |" * (len(names) - 1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
