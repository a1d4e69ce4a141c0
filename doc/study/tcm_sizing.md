# nu_lc_tcm: sizing on the extracted netlist

The first sizing balanced the two edges on the schematic. The coupling-aware layout then
added about 60 ns to the falling edge at tt, 25 C, 250 mV and nothing to the rising one (the
1 MHz runs of the note on the TCM after extraction), so
the extracted cell missed both edge-matching rows of the limits file at four of the six
corners (delay mismatch at most 10 %, slew mismatch at most 20 %, judged by the edge bench
with 10 fF on OUT). This study sizes the cell on its extracted netlist instead. Every
candidate is drawn by the generator, extracted by `signoff extract` and simulated at every
corner of the limits file, so each figure below includes the wiring of its own layout. The
slow-NMOS, fast-PMOS corner of the plan is not in the limits file yet and was not run.

The result is a sizing that meets both rows at the three 250 mV corners and the slew row
at every corner, within the energy and delay budgets. No sizing of the sweep meets the delay
row at all three 0.5 V corners as well: the chosen one misses it at ss, -40 C, 0.5 V
(19.0 %) and at ss, 125 C, 0.5 V (14.7 %). Both stay listed misses.

## What sets each edge

| edge of OUT | what happens in the core | devices that set it |
|---|---|---|
| rising (IN rises) | XMN1 pulls its current out of x, the diode XMP1 carries it, and XMP2 copies it (times XMP2/XMP1) into y. XMN2 still conducts until XMNI has pulled inb down, so y first has to win against it. | XMN1, the mirror gain, XMNI |
| falling (IN falls) | XMN1 turns off, but x recharges only through the diode XMP1, so XMP2 keeps sourcing a decaying current into y. XMPI raises inb, and XMN2 pulls y down against what XMP2 still sources. | XMPI, against the gate of XMN2 and the wiring on inb; XMN2; XMP2 |

The x1 output inverter gives equal slews for a sharp input (0.142 and 0.144 ns at tt,
0.5 V in the first sizing). At 250 mV, however, yb is only as sharp as y's slope where it
crosses the threshold of XMN3 and XMP3. y rises on the mirror's whole current but falls on
XMN2's current less what XMP2 still sources, so y falls more slowly, yb rises more slowly,
and OUT's falling edge is the slower one (0.983 against 0.578 ns at tt, 250 mV). Edge
matching therefore has two parts: the delays are balanced in the core, and the slews are
balanced by making y fall as steeply as it rises, with XMP3 stronger than XMN3 so that yb
turns as sharply on the falling edge.

The wiring slows the falling edge through several nets at once. In the note on the TCM after
extraction, leaving out the capacitors of any one coupled pair moved the falling delay by at
most 13 ns of the 60, so no single wire is to blame and the sizes have to make up for all of
them.

## How the sweep runs

`benches/tcm_sizing.py` holds the candidates as steps over the first sizing: one device at a
time, then the input inverter with the stages it drives, then grids over XMPI, XMNI, XMN1,
XMN2, XMP2 and XMP3, and last a few rows with longer input devices. A row that sizes every
device as an earlier one does is left out. For each sizing the script copies `cells/`,
`nushift/`, `signoff/` and the Makefile to `build/study/tcm_sizing/SIZING`, writes the
variant schematic and the `[fingers]` table of the intent there (at most 3.0 um a finger),
builds the GDS with the Makefile's rule and runs `signoff extract`. A folder that already
holds the same build is reused, because the layout build is deterministic. It then runs
`benches/edges.sp` on the extracted netlist at each corner of the limits file, and
`benches/tcm_parasitics.sp` at tt, 25 C, 250 mV (1 MHz, 1 ns input edges, 5 fF on OUT) with
OUT's least and greatest value added for each half period. OUT follows 1 MHz when it passes
10 % and 90 % of VDDH in both halves and both delays are shorter than the half period. At
most three sizings are built or simulated at a time, each with one ngspice run at a time.

The 1 MHz run puts the variant's schematic beside its extracted netlist, as the parasitics
bench does, so the table also gives the two ratios that `signoff run` judges at that corner
(energy per cycle at most 1.25 times, mean delay at most 1.3 times the schematic's).

## Effect of one device

Command (the first sizing and six rows that each change one device):

    python benches/tcm_sizing.py --sizings first p3-0.45 p3-0.9 n2-4.5 pi-9 p2-0.45 ni-1 \
        --corners tt_025C_1v20_vddl0v25 ss_m40C_1v08_vddl0v50 ss_125C_1v08_vddl0v50

| row | change | tt, 250 mV: rise / fall delay (ns) | tt, 250 mV: rise / fall slew (ns) | ss, -40 C, 0.5 V: rise / fall delay (ns) | ss, 125 C, 0.5 V: rise / fall delay (ns) |
|---|---|---|---|---|---|
| first | | 123.8 / 200.7 | 0.578 / 0.983 | 9.8 / 15.6 | 4.8 / 4.8 |
| pi-9 | XMPI 9 um | 136.9 / 176.5 | 0.471 / 0.700 | 10.3 / 13.6 | 4.9 / 4.5 |
| ni-1 | XMNI 1 um | 181.9 / 196.8 | 0.598 / 0.981 | 12.3 / 15.3 | 5.1 / 4.8 |
| p2-0.45 | XMP2 0.45 um | 150.1 / 196.7 | 0.666 / 0.975 | 10.7 / 15.5 | 5.0 / 4.8 |
| n2-4.5 | XMN2 4.5 um | 166.6 / 198.0 | 0.598 / 0.875 | 10.5 / 16.3 | 4.9 / 4.8 |
| p3-0.45 | XMP3 0.45 um | 129.3 / 196.5 | 0.559 / 0.898 | 9.8 / 15.3 | 4.8 / 4.7 |
| p3-0.9 | XMP3 0.9 um | 140.0 / 191.4 | 0.545 / 0.814 | 9.9 / 14.9 | 4.8 / 4.6 |

Only XMPI moves the falling delay much, as the first sizing found. Everything else mainly
slows the rising edge: a narrower XMNI leaves XMN2 on longer, a lower mirror gain delivers
less current into y, and a wider XMN2 fights the mirror harder. A wider XMP3 sharpens OUT's
falling edge at 250 mV, but at 0.5 V, where y is fast, it makes OUT fall faster than it
rises (p3-0.9: 26.5 % slew mismatch at ss, 125 C, 0.5 V), and it costs energy (409, 471
and 579 fJ per cycle for 0.45, 0.6 and 0.9 um, against 340 fJ), because yb's inverter
conducts longer while y ramps. A lower mirror gain and a wider XMN2 both steepen y's fall
relative to its rise, so they balance the slews at less cost.

## Sweep

Command, run on 2026-12-20 (14.5 minutes on 8 cores, every layout built anew):

    python benches/tcm_sizing.py --summary

The summary prints each sizing's worst corner for each mismatch and its 1 MHz figures.
Without `--summary` the script prints every corner, as in the next section. "misses" counts
the corners over either mismatch limit, so a row that misses both at one corner counts two.
Widths are in um in the order XMPI XMNI XMN1 XMN2 XMP1 XMP2 XMN3 XMP3 XMN4 XMP4, /N gives
the fingers and @L a length other than 0.13 um.

| sizing | widths (um) | corner | rise delay (ns) | fall delay (ns) | rise slew (ns) | fall slew (ns) | delay mismatch (%) | slew mismatch (%) | energy per cycle (fJ) | energy ratio | delay ratio | follows 1 MHz | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| first | 6.00/2 1.50 2.00 3.00 0.30 0.60 0.30 0.30 0.74 1.12 | worst |  |  |  |  | 49.2 (ss_m40C_1v08_vddl0v25) | 51.9 (tt_025C_1v20_vddl0v25) | 340.4 | 0.664 | 1.240 | yes | 8 |
| p3-0.45 | 6.00/2 1.50 2.00 3.00 0.30 0.60 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 46.1 (ss_m40C_1v08_vddl0v25) | 46.6 (tt_025C_1v20_vddl0v25) | 409.4 | 0.650 | 1.223 | yes | 8 |
| p3-0.6 | 6.00/2 1.50 2.00 3.00 0.30 0.60 0.30 0.60 0.74 1.12 | worst |  |  |  |  | 44.1 (ss_m40C_1v08_vddl0v25) | 43.3 (tt_025C_1v20_vddl0v25) | 471.0 | 0.640 | 1.210 | yes | 6 |
| p3-0.9 | 6.00/2 1.50 2.00 3.00 0.30 0.60 0.30 0.90 0.74 1.12 | worst |  |  |  |  | 41.8 (ss_m40C_1v08_vddl0v25) | 39.7 (tt_025C_1v20_vddl0v25) | 579.4 | 0.626 | 1.192 | yes | 8 |
| n3-0.15 | 6.00/2 1.50 2.00 3.00 0.30 0.60 0.15 0.30 0.74 1.12 | worst |  |  |  |  | 47.0 (tt_025C_1v20_vddl0v25) | 50.4 (tt_025C_1v20_vddl0v25) | 326.9 | 0.674 | 1.252 | yes | 8 |
| n2-4.5 | 6.00/2 1.50 2.00 4.50/2 0.30 0.60 0.30 0.30 0.74 1.12 | worst |  |  |  |  | 43.3 (ss_m40C_1v08_vddl0v50) | 37.5 (tt_025C_1v20_vddl0v25) | 352.3 | 0.587 | 1.121 | yes | 8 |
| pi-9 | 9.00/3 1.50 2.00 3.00 0.30 0.60 0.30 0.30 0.74 1.12 | worst |  |  |  |  | 27.6 (ss_m40C_1v08_vddl0v50) | 40.2 (ss_125C_1v08_vddl0v25) | 319.9 | 0.610 | 1.210 | yes | 8 |
| p2-0.45 | 6.00/2 1.50 2.00 3.00 0.30 0.45 0.30 0.30 0.74 1.12 | worst |  |  |  |  | 36.4 (ss_m40C_1v08_vddl0v50) | 37.6 (tt_025C_1v20_vddl0v25) | 351.4 | 0.690 | 1.266 | yes | 7 |
| ni-1 | 6.00/2 1.00 2.00 3.00 0.30 0.60 0.30 0.30 0.74 1.12 | worst |  |  |  |  | 21.6 (ss_m40C_1v08_vddl0v50) | 48.5 (tt_025C_1v20_vddl0v25) | 396.9 | 0.589 | 1.157 | yes | 6 |
| n1-1.5 | 6.00/2 1.50 1.50 3.00 0.30 0.60 0.30 0.30 0.74 1.12 | worst |  |  |  |  | 36.6 (ss_m40C_1v08_vddl0v50) | 140.2 (ss_m40C_1v08_vddl0v25) | 333.9 | 0.649 | 1.268 | yes | 8 |
| pi-9_ni-1 | 9.00/3 1.00 2.00 3.00 0.30 0.60 0.30 0.30 0.74 1.12 | worst |  |  |  |  | 34.1 (ss_m40C_1v08_vddl0v25) | 36.8 (tt_025C_1v20_vddl0v25) | 377.5 | 0.540 | 1.134 | yes | 8 |
| pi-9_ni-1.2 | 9.00/3 1.20 2.00 3.00 0.30 0.60 0.30 0.30 0.74 1.12 | worst |  |  |  |  | 14.5 (ss_m40C_1v08_vddl0v50) | 37.8 (tt_025C_1v20_vddl0v25) | 349.2 | 0.572 | 1.167 | yes | 7 |
| pi-9_ni-1_p3-0.45 | 9.00/3 1.00 2.00 3.00 0.30 0.60 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 36.7 (ss_m40C_1v08_vddl0v25) | 30.2 (tt_025C_1v20_vddl0v25) | 459.9 | 0.538 | 1.126 | yes | 6 |
| pi-9_ni-1_n2-4.5_p3-0.3 | 9.00/3 1.00 2.00 4.50/2 0.30 0.60 0.30 0.30 0.74 1.12 | worst |  |  |  |  | 59.5 (ss_m40C_1v08_vddl0v25) | 26.6 (tt_025C_1v20_vddl0v25) | 417.1 | 0.494 | 1.028 | yes | 7 |
| pi-9_ni-1_n2-4.5_p3-0.45 | 9.00/3 1.00 2.00 4.50/2 0.30 0.60 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 62.4 (ss_m40C_1v08_vddl0v25) | 20.4 (tt_025C_1v20_vddl0v25) | 498.8 | 0.485 | 1.021 | yes | 6 |
| pi-9_ni-1.2_p2-0.45_p3-0.45 | 9.00/3 1.20 2.00 3.00 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 28.1 (ss_m40C_1v08_vddl0v25) | 20.7 (tt_025C_1v20_vddl0v25) | 435.2 | 0.581 | 1.180 | yes | 6 |
| pi-12_ni-1_p3-0.3 |  |  | error: build failed: nushift.layout: nu_lc_tcm: place load: solver status INFEASIBLE |  |  |  |  |  |  |  |  |  |  |
| pi-12_ni-1_p3-0.45 |  |  | error: build failed: nushift.layout: nu_lc_tcm: place load: solver status INFEASIBLE |  |  |  |  |  |  |  |  |  |  |
| pi-12_ni-1_n2-4.5_p3-0.45 |  |  | error: build failed: nushift.layout: nu_lc_tcm: place load: solver status INFEASIBLE |  |  |  |  |  |  |  |  |  |  |
| pi-6_ni-1_n2-3_p2-0.45_p3-0.3 | 6.00/2 1.00 2.00 3.00 0.30 0.45 0.30 0.30 0.74 1.12 | worst |  |  |  |  | 21.2 (ss_m40C_1v08_vddl0v25) | 34.0 (tt_025C_1v20_vddl0v25) | 406.3 | 0.609 | 1.190 | yes | 8 |
| pi-6_ni-1_n2-3_p2-0.45_p3-0.45 | 6.00/2 1.00 2.00 3.00 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 24.2 (ss_m40C_1v08_vddl0v25) | 29.0 (tt_025C_1v20_vddl0v25) | 495.4 | 0.601 | 1.177 | yes | 6 |
| pi-6_ni-1_n2-3_p2-0.6_p3-0.45 | 6.00/2 1.00 2.00 3.00 0.30 0.60 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 19.2 (ss_m40C_1v08_vddl0v50) | 43.3 (tt_025C_1v20_vddl0v25) | 479.4 | 0.581 | 1.143 | yes | 4 |
| pi-6_ni-1_n2-4.5_p2-0.45_p3-0.3 | 6.00/2 1.00 2.00 4.50/2 0.30 0.45 0.30 0.30 0.74 1.12 | worst |  |  |  |  | 44.5 (ss_125C_1v08_vddl0v25) | 20.8 (tt_025C_1v20_vddl0v25) | 433.9 | 0.527 | 1.093 | yes | 5 |
| pi-6_ni-1_n2-4.5_p2-0.45_p3-0.45 | 6.00/2 1.00 2.00 4.50/2 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 50.1 (ss_125C_1v08_vddl0v25) | 19.6 (tt_025C_1v20_vddl0v25) | 522.1 | 0.516 | 1.085 | yes | 5 |
| pi-6_ni-1_n2-4.5_p2-0.6_p3-0.3 | 6.00/2 1.00 2.00 4.50/2 0.30 0.60 0.30 0.30 0.74 1.12 | worst |  |  |  |  | 30.7 (ss_m40C_1v08_vddl0v25) | 34.4 (tt_025C_1v20_vddl0v25) | 426.2 | 0.515 | 1.059 | yes | 7 |
| pi-6_ni-1_n2-4.5_p2-0.6_p3-0.45 | 6.00/2 1.00 2.00 4.50/2 0.30 0.60 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 33.8 (ss_m40C_1v08_vddl0v25) | 36.4 (tt_025C_1v20_vddl0v25) | 503.8 | 0.499 | 1.050 | yes | 8 |
| pi-6_ni-1_n2-6_p2-0.45_p3-0.3 | 6.00/2 1.00 2.00 6.00/2 0.30 0.45 0.30 0.30 0.74 1.12 | worst |  |  |  |  | 73.6 (ss_125C_1v08_vddl0v25) | 15.3 (ss_m40C_1v08_vddl0v25) | 482.1 | 0.511 | 1.020 | yes | 5 |
| pi-6_ni-1_n2-6_p2-0.45_p3-0.45 | 6.00/2 1.00 2.00 6.00/2 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 78.4 (ss_125C_1v08_vddl0v25) | 21.5 (tt_025C_1v20_vddl0v50) | 581.8 | 0.515 | 1.015 | yes | 7 |
| pi-6_ni-1_n2-6_p2-0.6_p3-0.3 | 6.00/2 1.00 2.00 6.00/2 0.30 0.60 0.30 0.30 0.74 1.12 | worst |  |  |  |  | 57.9 (tt_025C_1v20_vddl0v25) | 25.6 (tt_025C_1v20_vddl0v25) | 474.5 | 0.482 | 1.000 | yes | 6 |
| pi-6_ni-1_n2-6_p2-0.6_p3-0.45 | 6.00/2 1.00 2.00 6.00/2 0.30 0.60 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 63.2 (tt_025C_1v20_vddl0v25) | 28.3 (tt_025C_1v20_vddl0v25) | 560.3 | 0.470 | 0.993 | yes | 7 |
| pi-6_ni-1.5_n2-3_p2-0.45_p3-0.45 | 6.00/2 1.50 2.00 3.00 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 34.0 (ss_m40C_1v08_vddl0v50) | 32.2 (tt_025C_1v20_vddl0v25) | 425.6 | 0.674 | 1.250 | yes | 6 |
| pi-6_ni-1.5_n2-4.5_p2-0.45_p3-0.3 | 6.00/2 1.50 2.00 4.50/2 0.30 0.45 0.30 0.30 0.74 1.12 | worst |  |  |  |  | 35.2 (ss_m40C_1v08_vddl0v50) | 24.3 (tt_025C_1v20_vddl0v25) | 361.7 | 0.603 | 1.144 | yes | 3 |
| pi-6_ni-1.5_n2-4.5_p2-0.45_p3-0.45 | 6.00/2 1.50 2.00 4.50/2 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 32.9 (ss_m40C_1v08_vddl0v50) | 22.8 (tt_025C_1v20_vddl0v25) | 430.8 | 0.586 | 1.134 | yes | 3 |
| pi-6_ni-1.5_n2-4.5_p2-0.6_p3-0.45 | 6.00/2 1.50 2.00 4.50/2 0.30 0.60 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 41.3 (ss_m40C_1v08_vddl0v50) | 39.4 (tt_025C_1v20_vddl0v25) | 413.1 | 0.567 | 1.109 | yes | 7 |
| pi-6_ni-1.5_n2-6_p2-0.45_p3-0.3 | 6.00/2 1.50 2.00 6.00/2 0.30 0.45 0.30 0.30 0.74 1.12 | worst |  |  |  |  | 33.1 (ss_125C_1v08_vddl0v25) | 16.2 (ss_m40C_1v08_vddl0v25) | 394.1 | 0.550 | 1.079 | yes | 4 |
| pi-6_ni-1.5_n2-6_p2-0.45_p3-0.45 | 6.00/2 1.50 2.00 6.00/2 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 38.2 (ss_125C_1v08_vddl0v25) | 18.7 (tt_025C_1v20_vddl0v50) | 468.8 | 0.535 | 1.071 | yes | 5 |
| pi-6_ni-1.5_n2-6_p2-0.6_p3-0.3 | 6.00/2 1.50 2.00 6.00/2 0.30 0.60 0.30 0.30 0.74 1.12 | worst |  |  |  |  | 36.6 (ss_m40C_1v08_vddl0v50) | 29.2 (tt_025C_1v20_vddl0v25) | 384.3 | 0.536 | 1.054 | yes | 5 |
| pi-6_ni-1.5_n2-6_p2-0.6_p3-0.45 | 6.00/2 1.50 2.00 6.00/2 0.30 0.60 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 34.7 (ss_m40C_1v08_vddl0v50) | 31.5 (tt_025C_1v20_vddl0v25) | 447.7 | 0.515 | 1.045 | yes | 5 |
| pi-9_ni-1_n2-3_p2-0.45_p3-0.3 | 9.00/3 1.00 2.00 3.00 0.30 0.45 0.30 0.30 0.74 1.12 | worst |  |  |  |  | 49.5 (ss_m40C_1v08_vddl0v25) | 26.2 (tt_025C_1v20_vddl0v25) | 380.9 | 0.550 | 1.157 | yes | 7 |
| pi-9_ni-1_n2-3_p2-0.45_p3-0.45 | 9.00/3 1.00 2.00 3.00 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 51.9 (ss_m40C_1v08_vddl0v25) | 19.8 (tt_025C_1v20_vddl0v25) | 470.8 | 0.551 | 1.149 | yes | 5 |
| pi-9_ni-1_n2-4.5_p2-0.45_p3-0.3 | 9.00/3 1.00 2.00 4.50/2 0.30 0.45 0.30 0.30 0.74 1.12 | worst |  |  |  |  | 71.9 (ss_m40C_1v08_vddl0v25) | 16.4 (tt_025C_1v20_vddl0v25) | 418.3 | 0.499 | 1.051 | yes | 6 |
| pi-9_ni-1_n2-4.5_p2-0.45_p3-0.45 | 9.00/3 1.00 2.00 4.50/2 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 74.5 (ss_m40C_1v08_vddl0v25) | 16.7 (tt_025C_1v20_vddl0v50) | 508.2 | 0.494 | 1.044 | yes | 6 |
| pi-9_ni-1_n2-6_p2-0.45_p3-0.3 | 9.00/3 1.00 2.00 6.00/2 0.30 0.45 0.30 0.30 0.74 1.12 | worst |  |  |  |  | 95.3 (ss_m40C_1v08_vddl0v25) | 14.3 (ss_m40C_1v08_vddl0v50) | 457.5 | 0.558 | 0.975 | yes | 6 |
| pi-9_ni-1_n2-6_p2-0.45_p3-0.45 | 9.00/3 1.00 2.00 6.00/2 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 98.5 (tt_025C_1v20_vddl0v25) | 25.9 (ss_m40C_1v08_vddl0v50) | 559.0 | 0.636 | 0.974 | yes | 8 |
| pi-9_ni-1_n2-6_p2-0.6_p3-0.3 | 9.00/3 1.00 2.00 6.00/2 0.30 0.60 0.30 0.30 0.74 1.12 | worst |  |  |  |  | 86.0 (ss_m40C_1v08_vddl0v25) | 19.8 (ss_m40C_1v08_vddl0v25) | 458.2 | 0.489 | 0.956 | yes | 6 |
| pi-9_ni-1_n2-6_p2-0.6_p3-0.45 | 9.00/3 1.00 2.00 6.00/2 0.30 0.60 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 88.5 (ss_m40C_1v08_vddl0v25) | 18.7 (tt_025C_1v20_vddl0v50) | 550.1 | 0.497 | 0.952 | yes | 6 |
| pi-9_ni-1.5_n2-3_p2-0.45_p3-0.3 | 9.00/3 1.50 2.00 3.00 0.30 0.45 0.30 0.30 0.74 1.12 | worst |  |  |  |  | 18.0 (ss_m40C_1v08_vddl0v50) | 147.1 (ss_m40C_1v08_vddl0v25) | 325.5 | 0.625 | 1.231 | yes | 5 |
| pi-9_ni-1.5_n2-3_p2-0.45_p3-0.45 | 9.00/3 1.50 2.00 3.00 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 15.8 (ss_125C_1v08_vddl0v50) | 22.2 (tt_025C_1v20_vddl0v25) | 399.1 | 0.618 | 1.221 | yes | 3 |
| pi-9_ni-1.5_n2-3_p2-0.6_p3-0.45 | 9.00/3 1.50 2.00 3.00 0.30 0.60 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 25.0 (ss_m40C_1v08_vddl0v50) | 32.5 (tt_025C_1v20_vddl0v25) | 388.4 | 0.603 | 1.199 | yes | 7 |
| pi-9_ni-1.5_n2-4.5_p2-0.45_p3-0.3 | 9.00/3 1.50 2.00 4.50/2 0.30 0.45 0.30 0.30 0.74 1.12 | worst |  |  |  |  | 26.6 (ss_125C_1v08_vddl0v25) | 19.0 (tt_025C_1v20_vddl0v25) | 345.0 | 0.571 | 1.111 | yes | 6 |
| pi-9_ni-1.5_n2-4.5_p2-0.45_p3-0.45 | 9.00/3 1.50 2.00 4.50/2 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 32.5 (ss_125C_1v08_vddl0v25) | 15.9 (tt_025C_1v20_vddl0v50) | 413.9 | 0.559 | 1.101 | yes | 6 |
| pi-9_ni-1.5_n2-4.5_p2-0.6_p3-0.3 | 9.00/3 1.50 2.00 4.50/2 0.30 0.60 0.30 0.30 0.74 1.12 | worst |  |  |  |  | 22.8 (ss_m40C_1v08_vddl0v50) | 28.9 (tt_025C_1v20_vddl0v25) | 340.5 | 0.563 | 1.092 | yes | 5 |
| pi-9_ni-1.5_n2-4.5_p2-0.6_p3-0.45 | 9.00/3 1.50 2.00 4.50/2 0.30 0.60 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 20.4 (ss_m40C_1v08_vddl0v50) | 22.6 (tt_025C_1v20_vddl0v25) | 403.6 | 0.550 | 1.081 | yes | 5 |
| pi-9_ni-1.5_n2-6_p2-0.45_p3-0.3 | 9.00/3 1.50 2.00 6.00/2 0.30 0.45 0.30 0.30 0.74 1.12 | worst |  |  |  |  | 56.3 (ss_125C_1v08_vddl0v25) | 14.5 (ss_m40C_1v08_vddl0v25) | 369.5 | 0.519 | 1.044 | yes | 5 |
| pi-9_ni-1.5_n2-6_p2-0.45_p3-0.45 | 9.00/3 1.50 2.00 6.00/2 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 61.6 (ss_125C_1v08_vddl0v25) | 18.9 (tt_025C_1v20_vddl0v50) | 444.1 | 0.510 | 1.037 | yes | 5 |
| pi-9_ni-1.5_n2-6_p2-0.6_p3-0.3 | 9.00/3 1.50 2.00 6.00/2 0.30 0.60 0.30 0.30 0.74 1.12 | worst |  |  |  |  | 39.9 (tt_025C_1v20_vddl0v25) | 21.5 (tt_025C_1v20_vddl0v25) | 366.0 | 0.513 | 1.019 | yes | 7 |
| pi-9_ni-1.5_n2-6_p2-0.6_p3-0.45 | 9.00/3 1.50 2.00 6.00/2 0.30 0.60 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 45.6 (tt_025C_1v20_vddl0v25) | 15.6 (tt_025C_1v20_vddl0v25) | 433.9 | 0.502 | 1.012 | yes | 6 |
| pi-9_ni-1.2_n1-1.5_n2-3_p2-0.45_p3-0.38 | 9.00/3 1.20 1.50 3.00 0.30 0.45 0.30 0.38 0.74 1.12 | worst |  |  |  |  | 41.9 (ss_m40C_1v08_vddl0v25) | 20.2 (tt_025C_1v20_vddl0v25) | 402.3 | 0.573 | 1.214 | yes | 6 |
| pi-9_ni-1.2_n1-1.5_n2-3_p2-0.45_p3-0.45 | 9.00/3 1.20 1.50 3.00 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 43.1 (ss_125C_1v08_vddl0v25) | 17.6 (tt_025C_1v20_vddl0v25) | 437.2 | 0.566 | 1.207 | yes | 5 |
| pi-9_ni-1.2_n1-1.5_n2-3.6_p2-0.45_p3-0.38 | 9.00/3 1.20 1.50 3.60/2 0.30 0.45 0.30 0.38 0.74 1.12 | worst |  |  |  |  | 43.7 (ss_125C_1v08_vddl0v25) | 152.3 (ss_m40C_1v08_vddl0v25) | 416.2 | 0.558 | 1.159 | yes | 6 |
| pi-9_ni-1.2_n1-1.5_n2-3.6_p2-0.45_p3-0.45 | 9.00/3 1.20 1.50 3.60/2 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 46.2 (ss_125C_1v08_vddl0v25) | 15.7 (tt_025C_1v20_vddl0v50) | 453.2 | 0.553 | 1.153 | yes | 5 |
| pi-9_ni-1.2_n1-2_n2-3_p2-0.45_p3-0.38 | 9.00/3 1.20 2.00 3.00 0.30 0.45 0.30 0.38 0.74 1.12 | worst |  |  |  |  | 27.0 (ss_m40C_1v08_vddl0v25) | 23.3 (tt_025C_1v20_vddl0v25) | 402.5 | 0.588 | 1.187 | yes | 6 |
| pi-9_ni-1.2_n1-2_n2-3.6_p2-0.45_p3-0.38 | 9.00/3 1.20 2.00 3.60/2 0.30 0.45 0.30 0.38 0.74 1.12 | worst |  |  |  |  | 27.2 (ss_m40C_1v08_vddl0v25) | 155.0 (ss_m40C_1v08_vddl0v25) | 416.4 | 0.571 | 1.135 | yes | 6 |
| pi-9_ni-1.2_n1-2_n2-3.6_p2-0.45_p3-0.45 | 9.00/3 1.20 2.00 3.60/2 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 29.2 (tt_025C_1v20_vddl0v25) | 16.9 (tt_025C_1v20_vddl0v25) | 451.3 | 0.567 | 1.129 | yes | 5 |
| pi-9_ni-1.2_n1-2.5_n2-3_p2-0.45_p3-0.38 | 9.00/3 1.20 2.50 3.00 0.30 0.45 0.30 0.38 0.74 1.12 | worst |  |  |  |  | 15.0 (ss_m40C_1v08_vddl0v25) | 25.7 (tt_025C_1v20_vddl0v25) | 410.0 | 0.602 | 1.171 | yes | 5 |
| pi-9_ni-1.2_n1-2.5_n2-3_p2-0.45_p3-0.45 | 9.00/3 1.20 2.50 3.00 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 16.3 (ss_m40C_1v08_vddl0v25) | 23.0 (tt_025C_1v20_vddl0v25) | 441.0 | 0.594 | 1.164 | yes | 4 |
| pi-9_ni-1.2_n1-2.5_n2-3.6_p2-0.45_p3-0.38 | 9.00/3 1.20 2.50 3.60/2 0.30 0.45 0.30 0.38 0.74 1.12 | worst |  |  |  |  | 14.5 (ss_125C_1v08_vddl0v50) | 22.1 (tt_025C_1v20_vddl0v25) | 423.5 | 0.582 | 1.119 | yes | 5 |
| pi-9_ni-1.2_n1-2.5_n2-3.6_p2-0.45_p3-0.45 | 9.00/3 1.20 2.50 3.60/2 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 15.7 (ss_m40C_1v08_vddl0v25) | 19.4 (tt_025C_1v20_vddl0v25) | 456.9 | 0.577 | 1.113 | yes | 5 |
| pi-9_ni-1.5_n1-1.5_n2-3_p2-0.45_p3-0.38 | 9.00/3 1.50 1.50 3.00 0.30 0.45 0.30 0.38 0.74 1.12 | worst |  |  |  |  | 25.0 (ss_125C_1v08_vddl0v25) | 21.7 (tt_025C_1v20_vddl0v25) | 358.9 | 0.592 | 1.247 | yes | 6 |
| pi-9_ni-1.5_n1-1.5_n2-3_p2-0.45_p3-0.45 | 9.00/3 1.50 1.50 3.00 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 27.4 (ss_125C_1v08_vddl0v25) | 20.0 (ss_m40C_1v08_vddl0v50) | 435.5 | 0.651 | 1.252 | yes | 5 |
| pi-9_ni-1.5_n1-1.5_n2-3.6_p2-0.45_p3-0.38 | 9.00/3 1.50 1.50 3.60/2 0.30 0.45 0.30 0.38 0.74 1.12 | worst |  |  |  |  | 25.9 (ss_125C_1v08_vddl0v25) | 17.5 (tt_025C_1v20_vddl0v25) | 379.3 | 0.596 | 1.201 | yes | 5 |
| pi-9_ni-1.5_n1-1.5_n2-3.6_p2-0.45_p3-0.45 | 9.00/3 1.50 1.50 3.60/2 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 28.2 (ss_125C_1v08_vddl0v25) | 16.0 (tt_025C_1v20_vddl0v50) | 413.8 | 0.592 | 1.202 | yes | 5 |
| pi-9_ni-1.5_n1-2_n2-3_p2-0.45_p3-0.38 | 9.00/3 1.50 2.00 3.00 0.30 0.45 0.30 0.38 0.74 1.12 | worst |  |  |  |  | 16.4 (ss_m40C_1v08_vddl0v50) | 24.8 (tt_025C_1v20_vddl0v25) | 369.8 | 0.628 | 1.229 | yes | 4 |
| pi-9_ni-1.5_n1-2_n2-3.6_p2-0.45_p3-0.38 | 9.00/3 1.50 2.00 3.60/2 0.30 0.45 0.30 0.38 0.74 1.12 | worst |  |  |  |  | 20.1 (ss_m40C_1v08_vddl0v50) | 20.8 (tt_025C_1v20_vddl0v25) | 380.0 | 0.614 | 1.180 | yes | 3 |
| pi-9_ni-1.5_n1-2_n2-3.6_p2-0.45_p3-0.45 | 9.00/3 1.50 2.00 3.60/2 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 19.0 (ss_m40C_1v08_vddl0v50) | 18.2 (tt_025C_1v20_vddl0v25) | 410.9 | 0.608 | 1.174 | yes | 2 |
| pi-9_ni-1.5_n1-2.5_n2-3_p2-0.45_p3-0.38 | 9.00/3 1.50 2.50 3.00 0.30 0.45 0.30 0.38 0.74 1.12 | worst |  |  |  |  | 23.4 (ss_m40C_1v08_vddl0v50) | 27.2 (tt_025C_1v20_vddl0v25) | 376.6 | 0.643 | 1.212 | yes | 7 |
| pi-9_ni-1.5_n1-2.5_n2-3_p2-0.45_p3-0.45 | 9.00/3 1.50 2.50 3.00 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 22.4 (ss_m40C_1v08_vddl0v50) | 24.4 (tt_025C_1v20_vddl0v25) | 404.0 | 0.632 | 1.204 | yes | 7 |
| pi-9_ni-1.5_n1-2.5_n2-3.6_p2-0.45_p3-0.38 | 9.00/3 1.50 2.50 3.60/2 0.30 0.45 0.30 0.38 0.74 1.12 | worst |  |  |  |  | 26.5 (ss_m40C_1v08_vddl0v50) | 23.3 (tt_025C_1v20_vddl0v25) | 386.0 | 0.627 | 1.166 | yes | 7 |
| pi-9_ni-1.5_n1-2.5_n2-3.6_p2-0.45_p3-0.45 | 9.00/3 1.50 2.50 3.60/2 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 25.5 (ss_m40C_1v08_vddl0v50) | 20.6 (tt_025C_1v20_vddl0v25) | 415.6 | 0.620 | 1.160 | yes | 5 |
| pi-9_ni-1.35_n1-2_n2-3.6_p2-0.45_p3-0.45 | 9.00/3 1.35 2.00 3.60/2 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 17.1 (tt_025C_1v20_vddl0v25) | 17.5 (tt_025C_1v20_vddl0v25) | 428.8 | 0.588 | 1.153 | yes | 6 |
| pi-9_ni-1.35_n1-2_n2-4.2_p2-0.45_p3-0.45 | 9.00/3 1.35 2.00 4.20/2 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 35.2 (tt_025C_1v20_vddl0v25) | 14.8 (tt_025C_1v20_vddl0v50) | 431.7 | 0.555 | 1.103 | yes | 5 |
| pi-9_ni-1.35_n1-2.25_n2-3.6_p2-0.45_p3-0.45 | 9.00/3 1.35 2.25 3.60/2 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 16.5 (ss_m40C_1v08_vddl0v50) | 18.8 (tt_025C_1v20_vddl0v25) | 430.7 | 0.594 | 1.144 | yes | 2 |
| pi-9_ni-1.35_n1-2.25_n2-4.2_p2-0.45_p3-0.45 | 9.00/3 1.35 2.25 4.20/2 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 28.6 (tt_025C_1v20_vddl0v25) | 15.2 (tt_025C_1v20_vddl0v25) | 434.3 | 0.561 | 1.094 | yes | 6 |
| pi-9_ni-1.5_n1-2_n2-4.2_p2-0.45_p3-0.45 | 9.00/3 1.50 2.00 4.20/2 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 24.7 (ss_125C_1v08_vddl0v25) | 15.2 (tt_025C_1v20_vddl0v50) | 411.3 | 0.573 | 1.121 | yes | 6 |
| pi-9_ni-1.5_n1-2.25_n2-3.6_p2-0.45_p3-0.45 | 9.00/3 1.50 2.25 3.60/2 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 22.6 (ss_m40C_1v08_vddl0v50) | 156.0 (ss_m40C_1v08_vddl0v25) | 412.0 | 0.614 | 1.166 | yes | 3 |
| pi-9_ni-1.5_n1-2.25_n2-4.2_p2-0.45_p3-0.45 | 9.00/3 1.50 2.25 4.20/2 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 17.5 (tt_025C_1v20_vddl0v25) | 15.9 (tt_025C_1v20_vddl0v25) | 413.1 | 0.579 | 1.113 | yes | 4 |
| pi-9_ni-1.5@0.18_n1-2_n2-3.6_p2-0.45_p3-0.45 | 9.00/3 1.50@0.18 2.00 3.60/2 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 83.0 (ss_m40C_1v08_vddl0v25) | 24.9 (ss_125C_1v08_vddl0v25) | 314.5 | 0.763 | 1.517 | yes | 6 |
| pi-9_ni-1.5@0.18_n1-2@0.18_n2-3.6_p2-0.45_p3-0.45 | 9.00/3 1.50@0.18 2.00@0.18 3.60/2 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 152.6 (ss_m40C_1v08_vddl0v25) | 51.9 (ss_125C_1v08_vddl0v25) | 348.9 | 0.811 | 1.416 | yes | 10 |
| pi-9_ni-1.5@0.18_n1-2.5@0.26_n2-3.6_p2-0.45_p3-0.45 | 9.00/3 1.50@0.18 2.50@0.26 3.60/2 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 184.4 (ss_m40C_1v08_vddl0v25) | 74.4 (ss_125C_1v08_vddl0v25) | 568.6 | 0.854 | 1.416 | yes | 10 |
| pi-9_ni-2@0.26_n1-2_n2-3.6_p2-0.45_p3-0.45 | 9.00/3 2.00@0.26 2.00 3.60/2 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 84.0 (ss_m40C_1v08_vddl0v25) | 25.6 (ss_125C_1v08_vddl0v25) | 311.2 | 0.873 | 1.698 | yes | 6 |
| pi-9_ni-2@0.26_n1-2@0.18_n2-3.6_p2-0.45_p3-0.45 | 9.00/3 2.00@0.26 2.00@0.18 3.60/2 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 164.3 (ss_m40C_1v08_vddl0v25) | 53.7 (ss_125C_1v08_vddl0v25) | 318.3 | 0.926 | 1.620 | yes | 10 |
| pi-9_ni-2@0.26_n1-2.5@0.26_n2-3.6_p2-0.45_p3-0.45 | 9.00/3 2.00@0.26 2.50@0.26 3.60/2 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 192.6 (ss_m40C_1v08_vddl0v25) | 82.1 (ss_125C_1v08_vddl0v25) | 523.0 | 0.946 | 1.580 | yes | 10 |
| pi-6@0.18_ni-1.5_n1-2_n2-3.6_p2-0.45_p3-0.45 | 6.00/2@0.18 1.50 2.00 3.60/2 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 18.4 (tt_025C_1v20_vddl0v25) | 26.5 (tt_025C_1v20_vddl0v25) | 429.0 | 0.647 | 1.199 | yes | 2 |
| pi-6@0.18_ni-1.5_n1-2_n2-1.5@0.18_p2-0.45_p3-0.45 | 6.00/2@0.18 1.50 2.00 1.50@0.18 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 40.3 (ss_m40C_1v08_vddl0v25) | 24.8 (tt_025C_1v20_vddl0v25) | 309.1 | 0.714 | 1.379 | yes | 5 |
| pi-6@0.26_ni-1.5_n1-2_n2-3.6_p2-0.45_p3-0.45 | 6.00/2@0.26 1.50 2.00 3.60/2 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 20.4 (ss_m40C_1v08_vddl0v25) | 19.7 (tt_025C_1v20_vddl0v25) | 417.6 | 0.630 | 1.242 | yes | 3 |
| pi-6@0.26_ni-1.5_n1-2_n2-1.5@0.18_p2-0.45_p3-0.45 | 6.00/2@0.26 1.50 2.00 1.50@0.18 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 57.6 (ss_m40C_1v08_vddl0v25) | 17.2 (tt_025C_1v20_vddl0v25) | 290.5 | 0.671 | 1.370 | yes | 4 |
| pi-9@0.18_ni-1.5_n1-2_n2-3.6_p2-0.45_p3-0.45 | 9.00/3@0.18 1.50 2.00 3.60/2 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 29.1 (ss_m40C_1v08_vddl0v25) | 18.3 (tt_025C_1v20_vddl0v25) | 410.1 | 0.608 | 1.166 | yes | 3 |
| pi-9@0.18_ni-1.5_n1-2_n2-1.5@0.18_p2-0.45_p3-0.45 | 9.00/3@0.18 1.50 2.00 1.50@0.18 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 63.2 (ss_m40C_1v08_vddl0v25) | 14.9 (ss_m40C_1v08_vddl0v50) | 325.9 | 0.716 | 1.273 | yes | 5 |
| pi-9@0.26_ni-1.5_n1-2_n2-3.6_p2-0.45_p3-0.45 |  |  | error: build failed: nushift.layout: nu_lc_tcm: place load: solver status INFEASIBLE |  |  |  |  |  |  |  |  |  |  |
| pi-9@0.26_ni-1.5_n1-2_n2-1.5@0.18_p2-0.45_p3-0.45 |  |  | error: build failed: nushift.layout: nu_lc_tcm: place load: solver status INFEASIBLE |  |  |  |  |  |  |  |  |  |  |
| pi-6@0.18_ni-1.5_n1-0.6@0.18_n2-3.6_p2-0.45_p3-0.45 | 6.00/2@0.18 1.50 0.60@0.18 3.60/2 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 20.9 (ss_m40C_1v08_vddl0v25) | 25.5 (tt_025C_1v20_vddl0v25) | 427.6 | 0.626 | 1.219 | yes | 5 |
| pi-6@0.18_ni-0.5@0.18_n1-2_n2-3.6_p2-0.45_p3-0.45 | 6.00/2@0.18 0.50@0.18 2.00 3.60/2 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 15.9 (ss_125C_1v08_vddl0v50) | 25.6 (tt_025C_1v20_vddl0v25) | 431.5 | 0.642 | 1.210 | yes | 4 |
| pi-6@0.18_ni-0.5@0.18_n1-0.6@0.18_n2-3.6_p2-0.45_p3-0.45 | 6.00/2@0.18 0.50@0.18 0.60@0.18 3.60/2 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 25.4 (ss_125C_1v08_vddl0v50) | 22.1 (tt_025C_1v20_vddl0v50) | 586.8 | 0.851 | 1.203 | yes | 6 |
| pi-6@0.18_ni-0.8@0.18_n1-2_n2-3.6_p2-0.45_p3-0.45 | 6.00/2@0.18 0.80@0.18 2.00 3.60/2 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 49.3 (tt_025C_1v20_vddl0v25) | 29.1 (tt_025C_1v20_vddl0v25) | 373.4 | 0.708 | 1.357 | yes | 6 |
| pi-6@0.18_ni-0.8@0.18_n1-0.6@0.18_n2-3.6_p2-0.45_p3-0.45 | 6.00/2@0.18 0.80@0.18 0.60@0.18 3.60/2 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 30.7 (tt_025C_1v20_vddl0v25) | 23.5 (tt_025C_1v20_vddl0v50) | 463.7 | 0.846 | 1.376 | yes | 5 |
| pi-7.5@0.18_ni-1.5_n1-2_n2-3.6_p2-0.45_p3-0.45 | 7.50/3@0.18 1.50 2.00 3.60/2 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 20.9 (ss_m40C_1v08_vddl0v25) | 18.1 (tt_025C_1v20_vddl0v25) | 404.8 | 0.607 | 1.187 | yes | 3 |
| pi-7.5@0.18_ni-1.5_n1-0.6@0.18_n2-3.6_p2-0.45_p3-0.45 | 7.50/3@0.18 1.50 0.60@0.18 3.60/2 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 32.2 (ss_m40C_1v08_vddl0v25) | 20.9 (tt_025C_1v20_vddl0v50) | 401.7 | 0.585 | 1.202 | yes | 7 |
| pi-7.5@0.18_ni-0.5@0.18_n1-2_n2-3.6_p2-0.45_p3-0.45 |  |  | error: build failed: nushift.layout: nu_lc_tcm: place load: solver status FEASIBLE |  |  |  |  |  |  |  |  |  |  |
| pi-7.5@0.18_ni-0.5@0.18_n1-0.6@0.18_n2-3.6_p2-0.45_p3-0.45 | 7.50/3@0.18 0.50@0.18 0.60@0.18 3.60/2 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 35.6 (ss_m40C_1v08_vddl0v25) | 20.7 (tt_025C_1v20_vddl0v50) | 404.5 | 0.582 | 1.209 | yes | 7 |
| pi-7.5@0.18_ni-0.8@0.18_n1-2_n2-3.6_p2-0.45_p3-0.45 |  |  | error: build failed: nushift.layout: nu_lc_tcm: place load: solver status FEASIBLE |  |  |  |  |  |  |  |  |  |  |
| pi-7.5@0.18_ni-0.8@0.18_n1-0.6@0.18_n2-3.6_p2-0.45_p3-0.45 | 7.50/3@0.18 0.80@0.18 0.60@0.18 3.60/2 0.30 0.45 0.30 0.45 0.74 1.12 | worst |  |  |  |  | 25.7 (ss_125C_1v08_vddl0v50) | 21.5 (tt_025C_1v20_vddl0v50) | 352.2 | 0.644 | 1.331 | yes | 5 |

Seven rows have no figures, because the placer found no layout for them within the cell's
width and its count limit. The three rows with XMPI at 12 um (four fingers) and the two with
XMPI at 9 um and 0.26 um length end INFEASIBLE, and two rows with XMPI at 7.5 um and 0.18 um
length end FEASIBLE. A wider XMPI would need a wider VDDL region.

Five rows show a slew mismatch over 140 % at ss, -40 C, 250 mV, with a falling slew several
times that of neighbouring rows. For two of them (n1-1.5 and
pi-9_ni-1.5_n1-2.25_n2-3.6_p2-0.45_p3-0.45) we ran the same netlists through the edge bench
with `let tmax = edge / 1000` instead of `edge / 50`, through `nushift.spice`: the falling
slews became 6.51 and 2.95 ns instead of 27.54 and 21.84 ns, so those figures come from the
bench's step at that corner, not from the cells. The edge bench of the limits file may read
other netlists the same way. Each of the five rows misses other corners as well, so none of
them was a candidate.

## Chosen sizing

The chosen row is pi-9_ni-1.5_n1-2_n2-3.6_p2-0.45_p3-0.45. Only two rows meet both rows at
all three 250 mV corners, this one and pi-9_ni-1.35_n1-2.25_n2-3.6_p2-0.45_p3-0.45. Both
miss the delay row at the same two 0.5 V corners (16.5 and 14.7 % for the other row). The
chosen one keeps more margin at tt, 25 C (6.4 % against 9.9 % delay mismatch) and needs less
energy (410.9 against 430.7 fJ).

| device | role | w (um) | fingers | change from the first sizing |
|---|---|---|---|---|
| XMPI | VDDL inverter PMOS | 9.00 | 3 x 3.00 | 6.00: the falling edge waits on inb, and 9 um is the widest the VDDL region holds |
| XMNI | VDDL inverter NMOS | 1.50 | 1 x 1.50 | |
| XMN1 | MNz1, mirror reference | 2.00 | 1 x 2.00 | |
| XMN2 | MNz2, pulls y down | 3.60 | 2 x 1.80 | 3.00: y falls more steeply against XMP2 |
| XMP1 | MPx1, diode | 0.30 | 1 x 0.30 | |
| XMP2 | MPx2, mirror output | 0.45 | 1 x 0.45 | 0.60: gain 1.5 instead of 2, so less current is left to fight on the falling edge and y rises less steeply |
| XMN3 / XMP3 | y -> yb | 0.30 / 0.45 | 1 / 1 | XMP3 0.30: yb turns as sharply on the falling edge |
| XMN4 / XMP4 | yb -> OUT, x1 drive | 0.74 / 1.12 | 1 / 1 | |

Every length stays 0.13 um. The core holds 16.85 um of gate and the VDDH output stage
2.61 um, and IN drives 12.5 um of gate (XMPI, XMNI and XMN1). The schematic and intent with
these sizes are not committed with this note, so the committed cell keeps the first sizing
until they are adopted.

### Figures at every corner

Command:

    python benches/tcm_sizing.py --sizings first pi-9_ni-1.5_n1-2_n2-3.6_p2-0.45_p3-0.45

| sizing | widths (um) | corner | rise delay (ns) | fall delay (ns) | rise slew (ns) | fall slew (ns) | delay mismatch (%) | slew mismatch (%) | energy per cycle (fJ) | energy ratio | delay ratio | follows 1 MHz | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| first | 6.00/2 1.50 2.00 3.00 0.30 0.60 0.30 0.30 0.74 1.12 | tt_025C_1v20_vddl0v25 | 123.8 | 200.7 | 0.578 | 0.983 | 47.4 | 51.9 |  |  |  |  |  |
|  |  | tt_025C_1v20_vddl0v50 | 4.8 | 4.9 | 0.142 | 0.144 | 3.1 | 1.6 |  |  |  |  |  |
|  |  | ss_m40C_1v08_vddl0v25 | 30672.8 | 50698.3 | 4.680 | 6.506 | 49.2 | 32.6 |  |  |  |  |  |
|  |  | ss_m40C_1v08_vddl0v50 | 9.8 | 15.6 | 0.242 | 0.335 | 45.5 | 32.1 |  |  |  |  |  |
|  |  | ss_125C_1v08_vddl0v25 | 49.0 | 75.5 | 0.728 | 1.181 | 42.7 | 47.4 |  |  |  |  |  |
|  |  | ss_125C_1v08_vddl0v50 | 4.8 | 4.8 | 0.210 | 0.215 | 0.2 | 2.5 |  |  |  |  |  |
|  |  | worst |  |  |  |  | 49.2 (ss_m40C_1v08_vddl0v25) | 51.9 (tt_025C_1v20_vddl0v25) | 340.4 | 0.664 | 1.240 | yes | 8 |
| pi-9_ni-1.5_n1-2_n2-3.6_p2-0.45_p3-0.45 | 9.00/3 1.50 2.00 3.60/2 0.30 0.45 0.30 0.45 0.74 1.12 | tt_025C_1v20_vddl0v25 | 186.0 | 174.5 | 0.506 | 0.607 | 6.4 | 18.2 |  |  |  |  |  |
|  |  | tt_025C_1v20_vddl0v50 | 5.1 | 4.6 | 0.149 | 0.131 | 9.3 | 13.3 |  |  |  |  |  |
|  |  | ss_m40C_1v08_vddl0v25 | 44129.8 | 45347.2 | 2.714 | 2.951 | 2.7 | 8.4 |  |  |  |  |  |
|  |  | ss_m40C_1v08_vddl0v50 | 11.5 | 13.9 | 0.276 | 0.287 | 19.0 | 4.0 |  |  |  |  |  |
|  |  | ss_125C_1v08_vddl0v25 | 69.7 | 65.2 | 0.711 | 0.826 | 6.6 | 14.9 |  |  |  |  |  |
|  |  | ss_125C_1v08_vddl0v50 | 5.1 | 4.4 | 0.222 | 0.195 | 14.7 | 12.7 |  |  |  |  |  |
|  |  | worst |  |  |  |  | 19.0 (ss_m40C_1v08_vddl0v50) | 18.2 (tt_025C_1v20_vddl0v25) | 410.9 | 0.608 | 1.174 | yes | 2 |

| corner | delay mismatch (limit 10 %) | slew mismatch (limit 20 %) | mean delay over the first sizing's |
|---|---|---|---|
| tt, 25 C, 250 mV | 6.4 %, met | 18.2 %, met | 1.11 |
| tt, 25 C, 0.5 V | 9.3 %, met | 13.3 %, met | 1.00 |
| ss, -40 C, 250 mV | 2.7 %, met | 8.4 %, met | 1.10 |
| ss, -40 C, 0.5 V | 19.0 %, missed | 4.0 %, met | 1.00 |
| ss, 125 C, 250 mV | 6.6 %, met | 14.9 %, met | 1.08 |
| ss, 125 C, 0.5 V | 14.7 %, missed | 12.7 %, met | 0.99 |

At 1 MHz, tt, 25 C, 250 mV, the extracted cell follows the input and needs 410.9 fJ per
cycle, 1.21 times the first sizing's 340.4 fJ. Its ratios to its own schematic are 0.608 for
energy and 1.174 for the mean delay, within the parasitics rows (1.25 and 1.3). The
schematic alone is no longer balanced (195.8 ns rising, 92.8 ns falling at 1 MHz), because the
sizes make up for what the wiring adds to the falling edge.

### Second simulations

`signoff sim signoff/nushift.toml edges --corner NAME`, run at each corner in a copy of the
repository holding the proposed cell, built by `make views-built` (its extracted netlist is
byte for byte the sweep's), gives the same figures as the table within the rounding of the table: for
example 185.98 and 174.49 ns, 6.37 % and 18.16 % at tt, 25 C, 250 mV, and 18.999 % and
14.66 % delay mismatch at the two missed corners.

The edge bench with `let tmax = edge / 1000`, a step twenty times shorter, run through
`nushift.spice` on the same netlist at every corner, moved no delay by more than 0.04 % and no
slew by more than 0.12 %, and left every verdict as it was.

`python benches/tcm_parasitics.py` in the same copy printed the same 1 MHz figures:
410.9 fJ per cycle, 185.3 and 153.4 ns, mean 169.4 ns, ratios 0.608 and 1.174.

## Why no sizing meets every corner

At 0.5 V the two ss corners pull in opposite directions. The falling edge passes through two
devices driven from VDDL in turn, XMPI and then XMN2, while the rising edge passes mainly
through XMN1, with XMNI releasing XMN2 in parallel. At -40 C these devices sit near their
threshold at 0.5 V, so the falling edge is the slow one (11.5 against 13.9 ns). At 125 C they
are well above it, the 1.5 times mirror limits the rising edge, and the rising edge is the
slow one (5.1 against 4.4 ns). The widths move both corners the same way, and the input
inverter moves the cold corner several times as much as the hot one (ni-1 above: the cold
rising delay grew by a quarter, the hot one by 6 %). So a width that closes one corner opens
the other. Of all the rows with figures, only one brings both corners within 10 %, and it
gives up tt, 25 C, 250 mV (below).

Longer devices act differently with temperature, and the last rows of the sweep try them
on the input devices. The kit's devices carry these currents per um of width, with
|Vgs| = |Vds| = VDDL, as ratios to the current at 0.13 um:

| corner | VDDL | NMOS at 0.13 um | NMOS 0.18 / 0.26 um | PMOS at 0.13 um | PMOS 0.18 / 0.26 um |
|---|---|---|---|---|---|
| tt, 25 C | 250 mV | 7.45 nA | 3.6 / 11.0 | 10.5 nA | 0.92 / 0.88 |
| ss, -40 C | 250 mV | 26.7 pA | 5.0 / 23.5 | 36.8 pA | 1.9 / 2.4 |
| ss, 125 C | 250 mV | 21.1 nA | 3.9 / 10.7 | 29.2 nA | 1.37 / 1.47 |
| tt, 25 C | 0.5 V | 4.72 uA | 2.0 / 3.0 | 3.71 uA | 0.85 / 0.74 |
| ss, -40 C | 0.5 V | 0.481 uA | 3.7 / 8.6 | 0.282 uA | 2.0 / 2.6 |
| ss, 125 C | 0.5 V | 4.88 uA | 1.9 / 2.4 | 3.51 uA | 0.96 / 0.83 |

They come from one deck per corner, run with `nushift.spice.deck` and `run` (which add the
corner's `.lib`, `.temp` and `.param` lines), holding for each length a diode-connected
device on its own source:

    ids
    VN0 dn0 0 0.25
    XN0 dn0 dn0 0 0 sg13_lv_nmos w=1u l=0.13u
    VP0 sp0 0 0.25
    XP0 0 0 sp0 sp0 sg13_lv_pmos w=1u l=0.13u
    * the same pair at l=0.18u (VN1, VP1) and l=0.26u (VN2, VP2), sources at 0.5 for the
    * 0.5 V rows, then op in a .control block and -i(VN0) ... -i(VP2) printed

So a longer XMPI is stronger at -40 C and weaker or about equal at 25 and 125 C, which is
what the two 0.5 V ss corners ask for. An XMPI of 6 um at 0.18 um length (row
pi-6@0.18_ni-1.5_n1-2_n2-3.6_p2-0.45_p3-0.45) brings both 0.5 V ss corners within the limit
(7.5 and 9.1 %), but it leaves tt, 250 mV at 18.4 % delay and 26.5 % slew mismatch, the
corner the cell is sized for. Longer NMOS input devices made the rising edge up to twelve
times faster at tt, 250 mV (14.8 against 186.0 ns with XMNI and XMN1 at 0.26 um, in the
per-corner output of the script) and broke the balance everywhere. A finer grid over XMPI's
length and width, with XMN2 and XMP3 retuned around it, is where we would look next.

## Table I of the study, for context

The study "Level Converters for Ultra Low Power IoT Applications" (section 2 and Table I)
gives figures for its TCM in a 45 nm process at VDDL 250 mV, VDDH 1.0 V and a 1 MHz input.
They are not a target: the process, VDDH, the load and the output stage all differ.

| figure | Table I, TCM | nu_lc_tcm, chosen sizing (SG13G2, VDDH 1.2 V, tt, 25 C) |
|---|---|---|
| transistors | 6 | 6 in the core, 4 in the VDDH output stage |
| total width | 1.2 um | 16.85 um in the core, 19.46 um in all |
| input capacitance | 0.27 fF | not measured; IN drives 12.5 um of gate |
| static power | 0.21 uW | not measured in this study |
| total energy per cycle | 111 fJ | 410.9 fJ (5 fF on OUT) |
| average delay | 15.1 ns | 169.4 ns (1 MHz run, 5 fF on OUT) |

The cell's figures are from the `python benches/tcm_parasitics.py` run above.
