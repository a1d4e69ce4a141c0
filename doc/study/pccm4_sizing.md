# nu_lc_pccm4: sizing on the schematic

nu_lc_pccm4 keeps the TCM's input inverter, pull-downs and x1 output inverter and replaces its
two mirror PMOS by two five-high PMOS stacks (topology in `doc/study/topologies.md`). The
reference stack XMPA1..XMPA5 (VDDH -> a1 .. a4 -> x) has two diodes, XMPA1 and XMPA5, and
takes the gates of XMPA2..XMPA4 from x. The output stack XMPB1..XMPB5 (VDDH -> b1 .. b4 -> y)
puts each gate on the gate of its partner and is 2.7 times as wide. Every PMOS bulk is on
VDDH. The first VDDH inverter is skewed low, with a weak, long XMP3. No finger is narrower
than 0.30 um, the least Activ on which the generator can contact a strip (Cnt.a plus two
Cnt.c); the section "Drawable sizing" below explains how this moved the choice away from the
best schematic row.

| device | role | w (um) | l (um) | fingers |
|---|---|---|---|---|
| XMPI, XMNI, XMN1, XMN2 | as in nu_lc_tcm | 9.00, 1.50, 2.00, 3.60 | 0.13 | 3, 1, 1, 2 |
| XMPA1..XMPA5 | reference stack, gates a1, x, x, x, x | 0.30 | 0.18 | 1 each |
| XMPB1..XMPB5 | output stack, gates a1, x, x, x, x | 0.80 | 0.18 | 1 each |
| XMN3 | y -> yb | 0.30 | 0.13 | 1 |
| XMP3 | y -> yb, weak | 0.30 | 2.00 | 1 |
| XMN4, XMP4 | yb -> OUT, x1 drive | 0.74, 1.12 | 0.13 | 1, 1 |

At tt, 25 C, 250 mV the cell follows a 1 MHz input. In the same runs it needs 370.2 fJ per
cycle against the TCM's 675.6 fJ and draws 31.5 nW with IN high against 54.0 nW. It follows
1 MHz at every 0.5 V corner and at ss, 125 C, 250 mV as well. It does not follow 1 MHz at ss,
-40 C, 250 mV (delays 54.3 and 44.6 us) or at slow n, fast p, -40 C, VDDH 1.32 V, 250 mV
(11.1 and 5.3 us). The TCM misses both corners too (47.1 and 28.1 us, 9.6 and 1.7 us). Both
swing rows there stand as listed misses, and no limit moves.

## Why the textbook stacks starve

Read as a textbook cascode mirror, PCCM4 has five diodes in series in the reference branch.
At VDDH 1.2 V each diode gets about 0.24 V, and with the bulks on VDDH the lower ones lose
more to body effect. The reference current is then set by the chain, under 2 nA at tt, 25 C
(2.05 nW with IN high), and the output stack copies it into y. With IN high, y reached 0.07 V in a 1 MHz half period
(row base below) and took 2.4 us to cross the first inverter's threshold with a slow input.
Tying each bulk to its own source helped (0.51 V in the half period, rise delay 0.69 us) but
still does not follow 1 MHz, so source-tied bulks are not needed for the chosen sizing and
the layout keeps one NWell on VDDH. Putting every output gate on x instead (rows side-x) left
the output stack on with IN low, and y stuck high.

The count of diodes is therefore the design knob. Each gate of the reference stack below the
top diodes goes to x. Those devices then sit at a large gate drive, drop little, and act as
cascodes, and the remaining diodes share VDDH. One diode makes the stack a long-channel TCM
mirror that limits nothing (static power 53.2 nW with IN high, as the TCM). With two diodes
the static power with IN high is 30 nW at 250 mV and 826 nW at 0.5 V (TCM 54 and
12889 nW), and the cell still follows 1 MHz at tt, 250 mV. Three diodes cut the static power to 14 nW
at tt, 250 mV, but the chain starves at ss, -40 C, 0.5 V: the candidates with three diodes
did not switch within the 2 us half period of the slow run there (next section). Four
diodes with bulks on VDDH do not follow 1 MHz at tt.

Most of the energy per cycle is not the mirror's. While y ramps through the middle of the
rail, XMN3 and XMP3 conduct together, and a slow y makes that last. A weak, long XMP3 (0.15 um
by 1 um) limits that current. With the two-diode stacks it halved the energy per cycle
(743.9 fJ with XMP3 0.45 um against 335.4 fJ at 0.15 by 1 um, same stacks). XMN3 stays at
0.30 um, so yb still falls sharply once y rises past the skewed threshold.

## How the sweep runs

`benches/pccm4_sizing.py` writes each candidate schematic from the committed TCM's input
inverter, pull-downs and output inverter, and the stacks, diodes, bulks and first inverter of
the candidate. Each candidate and corner gets two ngspice runs through `nushift.spice`, one
thread each, at most three at a time, under `build/study/pccm4_sizing/`. Both runs hold the
committed nu_lc_tcm beside the candidate, each with its own supplies.

| run | input | measured | figures |
|---|---|---|---|
| 1 MHz | 0 to VDDL, 1 ns edges, 5 fF on OUT | second period | energy from VDDH and VDDL, OUT's and y's extremes in each half, delays (IN at 50 % of VDDL to OUT at 50 % of VDDH) |
| 1 MHz, op first | IN held at 0 and at VDDL in two more instances | operating point | static power from both supplies |
| slow | 0 to VDDL, 10 ns edges, 5 fF on OUT | second period | delays and OUT's 10-90 % slews |

The script prints one table row per cell and corner, then one line per candidate with its
greatest energy per cycle, its slowest edge of the slow run and the corners where it follows
1 MHz. The slow period is 100 us at tt, 250 mV, 4 ms at ss, -40 C, 250 mV, 2 ms at the sf corner,
40 us at ss, 125 C, 250 mV and 4 us at 0.5 V. A cell follows 1 MHz when OUT passes 10 % and
90 % of VDDH in each half period and both 1 MHz delays are shorter than the half period. The
slow delays at 0.5 V are longer than the 1 MHz ones because the 10 ns input edges reach the
NMOS threshold later.

The tolerances are the edge bench's with abstol at 1e-14 A. With 1e-15 A several 1 MHz runs
at ss, -40 C, 0.5 V stopped on "timestep too small" at an edge of IN (next sections).

The slow-NMOS, fast-PMOS corner is not in the limits file yet, so the script defines it
(mos_sf, -40 C, VDDH 1.32 V, VDDL 0.25 V).

## Sweep at the sizing corners

Command (564 s on 8 cores, three runs at a time):

    python benches/pccm4_sizing.py --pccm-only

It runs every candidate at tt, 25 C, 1.20 V and ss, -40 C, 1.08 V, both at 250 mV. The rows
below are taken from its output. Names give the diodes (d2 is two), the stack widths A and
B in um, and the first inverter as width@length. Rows named diodes-N, side-x and base use
stacks of 1 and 2 um with XMN3 0.30 um and XMP3 0.45 um, and base is the textbook mirror.
Every l is 0.13 um unless named. At ss, -40 C, 250 mV no candidate follows 1 MHz, so only
its slow delays and static power are given.

| sizing | tt: energy (fJ) | tt: follows 1 MHz | tt: y high / low (V) | tt: rise / fall, 1 MHz (ns) | tt: static, IN low / high (nW) | ss -40 C: rise / fall, slow (us) | ss -40 C: static, IN high (nW) |
|---|---|---|---|---|---|---|---|
| base (5 diodes, bulks VDDH) | 6.2 | no | 0.07 / 0.00 | failed / failed | 0.243 / 2.048 | 1877.6 / 0.0065 | 0.051 |
| diodes-5_bulk-source | 426.6 | no | 0.51 / 0.01 | failed / failed | 0.256 / 8.617 | 311.3 / 47.1 | 0.022 |
| diodes-1_bulk-vddh | 721.4 | yes | 1.20 / 0.01 | 210.7 / 119.5 | 0.302 / 53.209 | 51.8 / 32.2 | 0.189 |
| side-x_bulk-vddh | 157.9 | no | 1.20 / 1.20 | failed / failed | 309.582 / 2.184 | failed / failed | 0.030 |
| diodes-2_bulk-vddh_wa-0.3_wb-1 | 743.9 | yes | 1.20 / 0.01 | 198.1 / 199.2 | 0.341 / 31.024 | 47.9 / 48.8 | 0.106 |
| diodes-2_bulk-source_wa-0.3_wb-1 | 728.1 | yes | 1.20 / 0.01 | 191.4 / 190.8 | 0.346 / 33.701 | 46.5 / 47.2 | 0.115 |
| diodes-3_bulk-vddh_wa-0.3_wb-1 | 1380.8 | yes | 1.00 / 0.01 | 282.4 / 183.9 | 0.316 / 14.382 | 71.6 / 62.4 | 0.045 |
| diodes-4_bulk-vddh_wa-0.3_wb-1 | 20.1 | no | 0.30 / 0.01 | failed / failed | 0.292 / 2.360 | 524.5 / 39.0 | 0.011 |
| diodes-4_bulk-source_wa-0.3_wb-1 | 1394.8 | yes | 0.83 / 0.01 | 368.9 / 108.6 | 0.313 / 8.508 | 116.5 / 53.6 | 0.022 |
| d2_a0.3_b0.6_n3-0.3@0.13_p3-0.15@1 | 305.1 | yes | 1.20 / 0.00 | 213.0 / 150.8 | 0.279 / 30.997 | 53.5 / 36.2 | 0.105 |
| d2_a0.3_b1_n3-0.3@0.13_p3-0.15@0.5 | 370.6 | yes | 1.20 / 0.01 | 178.9 / 214.3 | 0.339 / 30.999 | 46.9 / 48.9 | 0.105 |
| d2_a0.3_b1_n3-0.3@0.13_p3-0.15@1 | 335.4 | yes | 1.20 / 0.01 | 176.4 / 223.7 | 0.345 / 30.999 | 46.8 / 49.6 | 0.105 |
| d2_a0.3_b1.5_n3-0.3@0.13_p3-0.15@1 | 386.9 | yes | 1.20 / 0.13 | 141.9 / 350.6 | 0.421 / 31.000 | 43.7 / 73.6 | 0.106 |
| d2_a0.5_b1_n3-0.3@0.13_p3-0.15@1 | 318.1 | yes | 1.19 / 0.00 | 219.5 / 170.0 | 0.270 / 33.741 | 57.0 / 39.2 | 0.115 |
| d3_a0.3_b0.6_n3-0.3@0.13_p3-0.15@1 | 386.2 | yes | 0.90 / 0.00 | 303.4 / 134.8 | 0.261 / 14.350 | 82.3 / 41.8 | 0.043 |
| d3_a0.3_b1_n3-0.3@0.13_p3-0.15@1 | 432.2 | yes | 0.99 / 0.01 | 247.7 / 228.1 | 0.319 / 14.357 | 70.3 / 64.7 | 0.044 |
| d2_a0.25_b0.6_l0.13 | 308.3 | yes | 1.20 / 0.00 | 195.5 / 163.3 | 0.315 / 29.940 | 48.8 / 39.4 | 0.101 |
| d2_a0.25_b0.8_l0.13 (chosen) | 327.7 | yes | 1.20 / 0.01 | 175.3 / 205.8 | 0.360 / 29.941 | 45.2 / 48.3 | 0.101 |
| d2_a0.25_b0.8_l0.18 | 326.0 | yes | 1.20 / 0.01 | 182.6 / 221.3 | 0.314 / 30.581 | 46.4 / 47.1 | 0.112 |

In the same runs the TCM gives 675.6 fJ, 195.9 / 92.9 ns, 0.458 / 53.962 nW at tt and
47.1 / 28.1 us at ss, -40 C. The textbook row's 6.5 ns falling delay at ss, -40 C is not a
fast edge: OUT rose only 1.88 ms after IN, just before IN fell, with y barely past the
threshold.

What the rows show:

- A wider output stack speeds the rising edge and slows the falling one, because XMN2 must
  pull y down against it (d2, B 0.6, 1 and 1.5 um). At 1.5 um y no longer falls below 0.13 V
  within the half period. A gain of about 3.2 balances the two edges at ss, -40 C.
- The width of the reference stack sets the static power with IN high. 0.25 um instead of
  0.3 um keeps the cell under the 1000 nW static row at tt, 0.5 V (826 nW against 1006 nW,
  next section).
- Longer stacks (0.18 um) changed little at 250 mV and were not chosen.
- Source-tied bulks matter only for the textbook chain. With two diodes they moved the
  figures by a few percent (743.9 against 728.1 fJ).

**Chosen on the schematic**: d2_a0.25_b0.8_l0.13. It follows 1 MHz at tt, 250 mV with the most even edges
at ss, -40 C of the two-diode rows (45.2 / 48.3 us), and it stays under the static row at
0.5 V. d2_a0.3_b0.6 with the same inverter needs 7 % less energy at tt, but its edges at
ss, -40 C are 53.5 / 36.2 us.

## Candidates at every corner

Before the choice, four candidates ran at every corner:

    python benches/pccm4_sizing.py --corners all --sizings d2_a0.3_b0.6_n3-0.3@0.13_p3-0.15@1 \
        d2_a0.3_b1_n3-0.3@0.13_p3-0.15@1 d3_a0.3_b0.6_n3-0.3@0.13_p3-0.15@1 \
        d3_a0.3_b1_n3-0.3@0.13_p3-0.15@1

Both two-diode candidates follow 1 MHz wherever the TCM does, and both draw 1005.9 nW with IN
high at tt, 0.5 V, just over the 1000 nW static row. Both three-diode candidates stay at y
0.01 V at ss, -40 C, 0.5 V, with 5.0 and 5.1 fJ per cycle and no edge within the 2 us half
period of the slow run. An earlier run with abstol at 1e-15 A, of d2_a0.3_b0.6, d2_a0.3_b1
and d3_a0.3_b1, stopped on "timestep too small" at ss, -40 C, 0.5 V for the last two. For
d2_a0.3_b0.6 it ran every corner and gave the same figures to the digits printed (for example
305.1 fJ at tt, 250 mV, 57.6 fJ at ss, -40 C, 0.5 V, and 53486.4 / 36180.3 ns against
53486.4 / 36180.2 ns at ss, -40 C, 250 mV).

The four rows d2_a0.25_* were then added to the script and run the same way
(`--corners all --pccm-only --sizings d2_a0.25_b0.6_l0.13 d2_a0.25_b0.6_l0.18
d2_a0.25_b0.8_l0.13 d2_a0.25_b0.8_l0.18`). All four follow 1 MHz at the same corners and stay
under 1000 nW at tt, 0.5 V (750 to 826 nW).

## Drawable sizing

The layout generator contacts an S/D strip with a column of Cont, which needs 0.30 um of Activ
(Cnt.a 0.16 um plus Cnt.c 0.07 um on each side). The 0.25 um reference stack and the 0.15 um
XMP3 of the schematic choice drew Cont outside Activ (Cnt.c and Cnt.g in the kit's DRC), so
the script gained rows with every finger at 0.30 um or more: the reference stack at 0.30 um,
the output stack 0.8 to 1.2 um, stack lengths 0.13, 0.18 and 0.26 um, and XMP3 at 0.30 um
with 1 or 2 um length (the same or half the current of 0.15/1.00). At 0.13 um a 0.30 um
reference stack draws 1005.9 nW with IN high at tt, 0.5 V, just over the static row; a
longer stack cuts that current at 0.5 V (909 nW at 0.18 um, 832 nW at 0.26 um) and slows the
cell a little at 250 mV. Commands:

    python benches/pccm4_sizing.py --pccm-only --sizings d2_a0.3_b0.8_l0.13_p3-0.3@1 ...   # 18 rows, sizing corners
    python benches/pccm4_sizing.py --pccm-only --corners all --sizings d2_a0.3_b0.8_l0.13_p3-0.3@2 \
        d2_a0.3_b0.8_l0.18_p3-0.3@2 d2_a0.3_b0.8_l0.26_p3-0.3@2

| sizing | energy, tt 250 mV (fJ) | rise / fall, tt 250 mV, 1 MHz (ns) | static IN high, tt 0.5 V (nW) | energy, tt 0.5 V (fJ) | rise / fall, ss -40 C 250 mV, slow (us) |
|---|---|---|---|---|---|
| d2_a0.3_b0.8_l0.13_p3-0.3@2 | 367.6 | 216.9 / 205.7 | 1005.9 | 586.0 | 53.5 / 44.5 |
| d2_a0.3_b0.8_l0.18_p3-0.3@2 (chosen) | 370.2 | 225.6 / 219.4 | 909.0 | 546.1 | 54.3 / 44.6 |
| d2_a0.3_b0.8_l0.26_p3-0.3@2 | 376.4 | 230.4 / 240.2 | 831.6 | 519.9 | 54.3 / 47.6 |
| d2_a0.3_b0.8_l0.13_p3-0.3@1 | 396.1 | 206.1 / 185.8 | not run | not run | 51.7 / 42.5 |

**Chosen**: d2_a0.3_b0.8_l0.18_p3-0.3@2. It stays under the static row at tt, 0.5 V with the
least energy of the three lengths at 250 mV, and its edges at tt, 250 mV are within 3 % of
each other. The wider output stacks (1.0 and 1.2 um) raise the energy and slow the falling
edge at 250 mV.

## Chosen sizing at every corner

Command (about 40 s):

    python benches/pccm4_sizing.py --corners all --sizings d2_a0.3_b0.8_l0.18_p3-0.3@2

| corner | cell | energy per cycle (fJ) | follows 1 MHz | y high / low (V) | OUT high / low (V) | rise / fall, 1 MHz (ns) | rise / fall, slow (ns) | rise / fall slew, slow (ns) | static, IN low / high (nW) |
|---|---|---|---|---|---|---|---|---|---|
| tt, 25 C, 250 mV | nu_lc_tcm | 675.6 | yes | 1.20 / 0.00 | 1.20 / 0.00 | 195.9 / 92.9 | 195.4 / 108.8 | 2.46 / 1.54 | 0.458 / 53.962 |
| | nu_lc_pccm4 | 370.2 | yes | 1.19 / 0.01 | 1.20 / 0.00 | 225.6 / 219.4 | 232.1 / 234.2 | 2.78 / 3.46 | 0.331 / 31.538 |
| tt, 25 C, 0.5 V | nu_lc_tcm | 6478.0 | yes | 1.20 / 0.00 | 1.20 / 0.00 | 1.2 / 1.0 | 4.6 / 4.0 | 0.08 / 0.06 | 0.469 / 12888.900 |
| | nu_lc_pccm4 | 546.1 | yes | 1.20 / 0.00 | 1.20 / 0.00 | 5.4 / 2.2 | 8.7 / 5.2 | 0.25 / 0.31 | 0.342 / 908.968 |
| ss, -40 C, 250 mV | nu_lc_tcm | 0.1 | no | 0.03 / -0.05 | 0.00 / -0.00 | failed / failed | 47085.8 / 28072.8 | 187.49 / 112.54 | 0.004 / 0.190 |
| | nu_lc_pccm4 | 0.1 | no | 0.01 / -0.02 | 0.00 / -0.00 | failed / failed | 54311.8 / 44593.7 | 135.42 / 140.06 | 0.010 / 0.116 |
| ss, -40 C, 0.5 V | nu_lc_tcm | 717.1 | yes | 1.08 / 0.00 | 1.08 / 0.00 | 6.2 / 6.3 | 9.9 / 10.3 | 0.23 / 0.19 | 0.005 / 1360.540 |
| | nu_lc_pccm4 | 93.2 | yes | 1.08 / 0.00 | 1.08 / -0.00 | 44.4 / 11.6 | 48.9 / 15.3 | 1.32 / 0.69 | 0.011 / 53.662 |
| ss, 125 C, 250 mV | nu_lc_tcm | 180.7 | yes | 1.08 / 0.00 | 1.08 / 0.00 | 66.8 / 36.3 | 66.6 / 39.0 | 1.53 / 0.93 | 2.706 / 116.610 |
| | nu_lc_pccm4 | 138.6 | yes | 1.08 / 0.00 | 1.08 / 0.00 | 86.2 / 91.7 | 90.4 / 92.8 | 1.67 / 2.45 | 2.193 / 63.499 |
| ss, 125 C, 0.5 V | nu_lc_tcm | 5186.4 | yes | 1.08 / 0.00 | 1.08 / 0.00 | 1.2 / 1.0 | 4.5 / 3.7 | 0.11 / 0.09 | 2.768 / 10315.300 |
| | nu_lc_pccm4 | 289.5 | yes | 1.08 / 0.00 | 1.08 / 0.00 | 8.2 / 2.6 | 11.2 / 5.2 | 0.43 / 0.49 | 2.254 / 428.856 |
| sf, -40 C, 1.32 V, 250 mV | nu_lc_tcm | 4.0 | no | 0.18 / -0.02 | 0.00 / -0.00 | failed / failed | 9589.7 / 1738.7 | 68.69 / 28.95 | 0.054 / 1.562 |
| | nu_lc_pccm4 | 0.6 | no | 0.02 / -0.02 | 0.00 / -0.00 | failed / failed | 11100.7 / 5278.5 | 42.07 / 39.73 | 0.121 / 1.149 |

The answer to the central question is therefore yes at tt, 25 C, 250 mV, with 226 and
219 ns delays in the 500 ns half period, and no at the two cold 250 mV corners. At ss,
-40 C, 250 mV the edges are about 100 times the half period. At slow n, fast p they are 22
and 11 times, and the rising edge, which the slow NMOS XMN1 starts, is the slower one.
At 0.5 V the current limit pays most: the energy per cycle drops from 6478 to 546 fJ at tt
and the static power with IN high from 12889 to 909 nW, where the TCM misses both
1000 fJ and 1000 nW rows. The edges are not matched. At ss, -40 C, 0.5 V the rise takes
44.4 ns against 11.6 ns for the fall.

Static power with IN low is the leakage of the whole cell and barely changes. With IN high
it is the reference stack's current, and the x1 output stage adds nothing in either state.

## Second simulation

The study's own 1 MHz bench holds two cells and three instances each, so its energy and
static figures were also taken from the project's single-cell benches, with the DUT lines
moved onto nu_lc_pccm4 and the committed cell included. Commands:

    python benches/pccm4_sizing.py --second tt_025C_1v20_vddl0v25
    python benches/pccm4_sizing.py --second tt_025C_1v20_vddl0v50

| corner | figure | benches/tcm_energy.sp, tcm_static.sp | study bench |
|---|---|---|---|
| tt, 25 C, 250 mV | energy per cycle (fJ) | 370.172 | 370.162 |
| | static power, IN low / high (nW) | 0.331113 / 31.5385 | 0.331114 / 31.5385 |
| tt, 25 C, 0.5 V | energy per cycle (fJ) | 546.135 | 546.135 |
| | static power, IN low / high (nW) | 0.341911 / 908.968 | 0.341912 / 908.968 |

The TCM's 675.6 fJ at tt, 25 C, 250 mV in the study bench also matches its schematic figure
in the note on the TCM after extraction (410.9 fJ extracted at a ratio of 0.608, so 675.8 fJ
on the schematic).

## Table I of the study, for context

"Level Converters for Ultra Low Power IoT Applications" (section 4, Table I) gives its PCCM4
at VDDL 250 mV, VDDH 1.0 V and 1 MHz in a 45 nm SOI process. The process, VDDH, the load and
the output stage all differ, so these figures are not a target.

| figure | Table I, PCCM4 | nu_lc_pccm4 (SG13G2, VDDH 1.2 V, tt, 25 C, 250 mV) |
|---|---|---|
| transistors | 14 | 14 in the core, 4 in the VDDH output stage |
| total width | 2.0 um | 21.6 um in the core (16.1 um of it in the TCM's input inverter and pull-downs), 24.06 um in all |
| input capacitance | 0.27 fF | not measured; IN drives 12.5 um of gate, as in the TCM |
| static power | 0.031 uW | 0.032 uW with IN high, 0.0003 uW with IN low |
| total energy per cycle | 14.37 fJ | 370.2 fJ (5 fF on OUT) |
| average delay | 26.7 ns | 222.5 ns (1 MHz run, 5 fF on OUT) |

The study's PCCM4 used about an eighth of its TCM's energy and 1.7 times its delay. Ours uses
about half of the TCM's energy at 1.5 times its mean delay (222.5 against 144.4 ns).

## Not run

- No figure here is from the extracted netlist. The cell is drawn (`make
  build/gds/nu_lc_pccm4.gds`, each stack one multi-gate unit) and passes signoff's drc, lvs,
  pex, lef and original checks, but it is not characterised yet, and wiring on x, y and the
  inner nodes will add to the delays, as it did for the TCM.
- The edge bench (10 fF) was not run on the PCCM4, so its edge-matching rows are open. With
  5 fF the delays above differ by 3 % of their mean at tt, 250 mV and 6 % at ss, 125 C,
  250 mV (1 MHz runs), by 20 % at ss, -40 C, 250 mV (slow run), and by far more than 10 %
  at the 0.5 V corners. Edges were not a criterion of this sizing.
- Not run: mos_fs, Monte Carlo mismatch, and VDDL between 250 mV and 0.5 V.
