# Delay against the VDDL logic

A converter sits at the end of a path of VDDL logic, so `benches/fo4.sp` gives its delay in
units of that logic's own gate delay. The rows `nu_lc_tcm_delay_over_fo4` and
`nu_lc_pccm4_delay_over_fo4` allow at most 1, so that a crossing costs no more than one gate of
the path that drives it.

The logic is a chain of the kit's sg13g2_inv_1 on VDDL (XS1 to XS7), and every chain node is
loaded by four inverters. Each inverter that loads the chain drives four more of its own, so its
input sees the Miller charge of a gate with a real load. The stage delay is taken at XS5, four
stages from the source and two from the end, from its input at 50 % of VDDL to its output at
50 % of VDDL. The figure `fo4_s` is the mean of its rising and falling delay.

Each converter gets its own branch of the chain. It leaves at c3, where a copy of XS4 drives a
fifth stage, and that stage drives the converter's IN with three inverter loads beside the
converter. IN therefore carries the edge that the logic makes when the converter is one of a
stage's four loads. The converter's delay runs from IN at 50 % of VDDL to OUT at 50 % of VDDH
with 10 fF on OUT, and `CELL_delay_over_fo4` is the mean of its rise and fall delay over
`fo4_s`. The bench also prints each edge, the 10-90 % slews of the chain and of each IN, and
each driving stage's delay over `fo4_s`.

The deck names sg13g2_inv_1 and includes nothing. signoff extracts the cell from the kit's
stdcell layout, as it extracts our own cells. We tried the kit's netlist in `[spice] include`
as well, and ngspice then kept the schematic, ignored the extracted cell as a redefinition and
stopped on the `m=4` loads. With `signoff sim ... --schematic`, and in `tests/test_fo4_bench.py` through
`nushift.spice`, the inverter is the kit's SPICE netlist
(`libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice`), read where it lies in the kit.

The stage delay runs from about 2 ns (0.5 V) to 170 us (ss, -40 C, 250 mV), so the time scale
follows the corner as in `benches/edges.sp`. The expected stage delay is 4 fC over the weaker
of a 1 um NMOS and PMOS with both terminals at VDDL, a half period is 50 of those and the
largest step a tenth of one. We ran the deck once more with a twentieth of that step (`let tmax
= edge / 200`) through `nushift.spice` with the kit's schematic inverter, at tt, 25 C, 250 mV
and at ss, 125 C, 0.5 V. No printed delay, slew or ratio moved by more than 0.11 %.

These are the figures on the extracted netlists (`signoff sim signoff/nushift.toml fo4`, on
the cells of `make layouts`, the PCCM4 as sized on its extracted netlist; the chain and TCM
columns read the same in the run before that sizing). Rise and fall are OUT's edges, and a
stage's output edges.

| corner | stage rise / fall | nu_lc_tcm rise / fall | nu_lc_tcm over FO4 | nu_lc_pccm4 rise / fall | nu_lc_pccm4 over FO4 |
|---|---|---|---|---|---|
| tt, 25 C, 250 mV | 510.9 / 571.6 ns | 522.4 / 857.8 ns | 1.27 | 706.7 / 929.5 ns | 1.51 |
| tt, 25 C, 0.5 V | 2.354 / 2.328 ns | 3.626 / 4.585 ns | 1.75 | 7.783 / 5.353 ns | 2.81 |
| ss, -40 C, 250 mV | 164.0 / 173.2 us | 146.3 / 325.3 us | 1.40 | 190.7 / 331.4 us | 1.55 |
| ss, -40 C, 0.5 V | 35.53 / 32.97 ns | 43.87 / 70.13 ns | 1.66 | 85.79 / 72.60 ns | 2.31 |
| ss, 125 C, 250 mV | 162.7 / 200.3 ns | 188.9 / 202.5 ns | 1.08 | 265.1 / 238.1 ns | 1.39 |
| ss, 125 C, 0.5 V | 2.261 / 2.236 ns | 3.817 / 4.305 ns | 1.81 | 10.83 / 5.337 ns | 3.59 |

Neither converter meets its row at any corner, and both rows stand in `signoff/pending`. Note
that the converter also slows the stage that drives it. That stage takes 1.5 to 1.9 stage delays
at every corner, against one for a stage with four inverter loads. At every 250 mV corner the
falling edge on IN lies beyond the Liberty's slew axis (at tt, 2.2 us from 90 % to 10 % against
805 ns at the axis' end).

## Check against the kit's FO4 table

Issue 15 gives the stage delays of sg13g2_inv_1 in a fan-out-of-4 chain on the kit's schematic
netlist. The bench on the same netlist (`signoff sim signoff/nushift.toml fo4 --schematic -j 1`)
agrees with the mean of the two edges within 1 % at the 250 mV corners and at ss, -40 C,
0.5 V, and reads 11 to 13 % low at tt and ss, 125 C, 0.5 V.

| corner | issue's table, rise / fall | bench on the schematic, rise / fall | mean, bench over table |
|---|---|---|---|
| tt, 25 C, 250 mV | 659 / 543 ns | 562.2 / 632.9 ns | 0.99 |
| tt, 25 C, 0.5 V | 3.12 / 2.94 ns | 2.640 / 2.605 ns | 0.87 |
| ss, -40 C, 250 mV | 212 / 160 us | 179.6 / 191.7 us | 1.00 |
| ss, -40 C, 0.5 V | 41.6 / 34.5 ns | 39.44 / 36.76 ns | 1.00 |
| ss, 125 C, 250 mV | 205 / 193 ns | 177.0 / 219.0 ns | 1.00 |
| ss, 125 C, 0.5 V | 2.74 / 2.83 ns | 2.510 / 2.472 ns | 0.89 |
| sf, -40 C, 250 mV | 6.4 / 32 us | 9.85 / 30.59 us | 1.05 |

Where the table's two edges lie within 35 % of each other, their order is no firm reference.
The bench keeps the table's order at tt and at ss, -40 C, both at 0.5 V, and has the other
order at the remaining four corners. At those corners the order turns on how much Miller charge
the loads draw, which depends on what the loads themselves drive, and our loads each drive four
inverters. The slow n, fast p corner has edges 5 times apart, so `tests/test_fo4_bench.py` runs the bench there (VDDH 1.32 V, the last row above,
from its own run) and requires the mean and the fall within 15 % of the table and the fall at
least 2.5 times the rise. Twice the table, or rise and fall swapped, fails. The same run checks
each printed ratio against one recomputed from the printed delays.

## Why not the Liberty's fastest slew

The characterised Liberty starts its slew axis at 0.6 ns (0.5 V), 8.05 ns (tt, 250 mV), 2.84 ns
(ss, 125 C, 250 mV) and 2.24 us (ss, -40 C, 250 mV). That is 3.7 to 75 times shorter than the
chain's stage delay above, and 7 to 294 times shorter than the edge that the logic puts on IN
(10-90 %).
The converter's delay depends strongly on that edge. In the committed Liberty at tt, 0.5 V and
10 fF, the TCM's mean delay is 1.42 ns at 0.6 ns slew and 3.96 ns at 6 ns, so it grows by about
half of the input slew (0.60 and 1.69 stage delays of 2.34 ns). A ratio taken at the fastest
slew would therefore flatter the cell, and we drive IN from the logic.
