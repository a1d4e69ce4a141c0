# nushift

Radiation-hardened level-converter and clock-buffer cells at pad-ring pitch for the IHP SG13G2
kit. Front-end logic at VDDL = 0.25 to 0.50 V reaches the 1.2 V clock and I/O domain (VDDH)
through cells that drop into a ring of 80 um wide blocks, fed from Metal5 straps.

## Two commands

    make          # build every view of every cell, then sign off
    make test     # the project's tests, then the whole sign-off

Both do their own set-up on a fresh machine: the first run makes the project venv `.venv` from
the pins in `pyproject.toml` (`make setup` alone does just that). `.ci/run` also installs any
missing system tool (make, ngspice, Magic, Netgen, KLayout) before calling `make test`.
`make help` lists every target, and `make clean` removes `build/`.

Before any rule runs, `make` checks that `$PDK_ROOT/ihp-sg13g2` holds every kit file that the
generator and the benches read, and stops with one line naming the missing ones
(`python3 -m nushift.kit` runs the same check alone). Only `make help`, `make clean`,
`make setup` and `make bench-times` go without the kit.

### Limiting the cores

`make -jN` runs at most N rules at once. `JOBS=N` (default: every core) limits each run of the
characteriser and of the datasheet to N ngspice runs at once, and is passed to `signoff run` as
its own option `-j N`. On a shared machine with two cores to spare, for example:

    make -j2 JOBS=2

## Tools the project needs

| tool | what for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF, originality, logic, Liberty, arcs, the specification's bench rows, committed views and planted faults. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is on `signoff/pending` |
| the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | layer map, rule table, pad LEF, ngspice models, Magic's nominal wire capacitances; read by `nushift/kit.py`, never copied |
| Python 3.11 with the packages pinned in `pyproject.toml` | the generator: OR-Tools CP-SAT for placement and routing, klayout.db for drawing |
| ngspice, Magic, Netgen, KLayout | called by `signoff` and by the benches |

## What is built

| file | rule in the Makefile | made by |
|---|---|---|
| `build/gds/CELL.gds` | `build/gds/%.gds` | `python -m nushift.layout CELL` (place, route, draw) |
| `build/lef/CELL.lef` | `build/lef/%.lef` | `python -m nushift.lef CELL`; committed copy in `lef/` (`make views`) |
| `build/extracted/CELL.spice` | `build/extracted/%.spice`, or `make CELL-extracted` | `signoff extract signoff/nushift.toml CELL` |
| `build/char/CELL.json` | `build/char/%.json` | `python -m nushift.characterise CELL` on the extracted netlist, every corner (`doc/characterisation.md`) |
| `build/lib/nushift_CORNER.lib`, `build/verilog/CELL.v` | one grouped rule | `python -m nushift.liberty CELL ...`; committed copies in `lib/` and `verilog/` (`make views`) |

## A cell's sources

Each cell is a schematic, `cells/CELL/CELL.spice`, and an intent file, `cells/CELL/CELL.toml`,
which gives what the schematic does not: regions, fingers, stacks, hardening and pin positions.
The intent file is read strictly. An unknown table or key, or a missing one, stops the build
with the file and the key named.

| table or key | what it holds | may be left out |
|---|---|---|
| `cell`, `supplies` | the cell's name and its supply ports | no |
| `[regions]` | each region's `kind` (nmos or pmos) and `supply` | no |
| `[fingers]` | the finger count of every device outside a stack | no |
| `[stacks]` | series stacks, each a list of devices from one end of the chain | yes |
| `[sensitive]` | `pairs` of complementary nodes, whose diffusions get the hardening spacing | no |
| `[coupling]` | `opposing` pairs and `weak` nodes, weighed by the placer and the router | no |
| `[pins]` | each signal pin's `x_um` and `edge` | no |

A cell without a sensitive pair says so with an empty list and a reason, so that a list
emptied by mistake never drops the spacing unseen:

    [sensitive]
    pairs = []
    reason = "why this cell has no pair of complementary nodes"

The same holds for an empty `opposing` or `weak` list in `[coupling]`. A reason beside lists
that are not empty is refused.

Every device of the schematic must have at least the kit's least gate length (Gat.a1 for
NMOS, Gat.a2 for PMOS) and each finger at least the least Activ width (Act.a) and room for
a contact column. The build names the schematic's file and line of every device that misses
one, before it places anything.

## The specification and the benches

`signoff/nushift.toml` is the sign-off configuration: the library's cells, where their views
are built, the benches and the planted faults. It includes two files that hold the
specification itself. `signoff/nushift.limits.toml` has the kind, the kit, the corners and
the `[[spec]]` rows, and no paths of the implementation, because it will be locked at the next
review. Once it is, new corners and rows go into `signoff/nushift.added.limits.toml`, which is
included beside it. Included files add up and none can override another, so an added row can
only tighten a limit.

Every converter is held to the same rows, and each row names its cell (`nu_lc_pccm4_delay_mismatch`,
`cell = "nu_lc_pccm4"`). The benches put every converter side by side in one ngspice run, each
on its own OUT and, where charge is measured, its own supplies, and print each figure with the
cell's name in front (`nu_lc_pccm4_delay_mismatch_pct`). A new converter therefore joins each
deck as one more instance and gets its rows in the limits file (or the added file once the
limits file is locked).

| bench | deck | drive and load | figures, per converter |
|---|---|---|---|
| edges | `benches/edges.sp` | IN 0 to VDDL with 10 ns edges, 10 fF on OUT, period from the corner's device currents | rise and fall delay and slew, delay and slew mismatch |
| energy | `benches/energy.sp` | IN 0 to VDDL at 1 MHz with 1 ns edges, 5 fF on OUT, second period | charge from VDDH and from VDDL, energy per cycle, swing in each half period; and the PCCM4's energy over the TCM's (a stretch row) |
| static | `benches/static.sp` | IN held at 0 and at VDDL, one instance each | power from VDDH and VDDL together in each state |
| tcm_parasitics | `benches/tcm_parasitics.py` | the extracted TCM beside its schematic, 1 MHz | energy and delay ratios, extracted over schematic |

## Placing the cells in a block

The cells are 80 um wide so that they sit at the pad pitch and their Metal5 straps join from one
cell to the next, so each cell must sit exactly 80 um from its neighbour. OpenROAD's `place_macro`
without `-exact` snaps the location to a grid of its own that 80 um is not a multiple of. Asked
for x = 80 um, it put the second of two cells at 80.16 um (167 times the tech LEF's 0.48 um Metal2
pitch), and the 0.16 um gap between the straps breaks M5.b at every strap end. We give the
coordinates exactly instead, in one of three ways.

In DEF, as FIXED components (units of 1 nm here):

    UNITS DISTANCE MICRONS 1000 ;
    COMPONENTS 2 ;
      - lc0 nu_lc_tcm + FIXED ( 0 0 ) N ;
      - lc1 nu_lc_tcm + FIXED ( 80000 0 ) N ;
    END COMPONENTS

Through odb, in `openroad -python`, once both LEF files are read into `db` and a block is made:

    dbu = block.getDbUnitsPerMicron()
    for i in range(2):
        inst = odb.dbInst_create(block, db.findMaster("nu_lc_tcm"), f"lc{i}")
        inst.setOrient("R0")
        inst.setLocation(i * 80 * dbu, 0)
        inst.setPlacementStatus("FIRM")

Or in Tcl with `place_macro -macro_name lc1 -location {80 0} -orientation R0 -exact`.

`setLocation` and DEF both give the lower left corner of the placed cell, so a cell flipped about
the y axis (`MY`, DEF `FN`) takes the same x as an unflipped one. Each of the three was run in
OpenROAD 26Q2 with the kit's tech LEF (`sg13g2_tech.lef`) and `lef/nu_lc_tcm.lef` on 2026-12-20,
before the LEF gained its wide pins and OBS, and each reported the origins (0, 0) and (80, 0) um
exactly. An `MY` cell placed through odb at 80 um spanned 80 to 160 um. The LEF allows no flip
about the x axis (`SYMMETRY Y`), because that would move the VSS and VDDH straps.

The abstract is made for such a ring. IN (bottom edge) and OUT (top edge) are Metal2 heads
0.68 um wide, so the router finds a track on each in any slot and either flip, and they carry
`ANTENNAGATEAREA` and `ANTENNADIFFAREA`. The rings' outline is OBS on Metal1 to Metal4 and Via1
to Via4, so no other net runs over the converters' weak nodes, and every cell leaves x = 50.40 um
to its right edge free of devices and of OBS on Metal2 to Metal4, so nets can cross the ring
there (cell template document, "The LEF abstract"). `tests/test_block.py` places both cells at
an exact 80 um pitch through odb, with the middle one flipped, and routes nets along and across
the row with OpenROAD and the platform's tracks in every test run. OpenROAD's `check_ip` still
reports CHK-0030 for nu_lc_tcm, whose two pins are not on one 0.42 um track pattern; that
stands in `signoff/pending`.

## Documents

Everything the project writes about its design is under `doc/`.

| file | what it holds |
|---|---|
| `doc/template.md` | the cell frame's values and the reason for each |
| `doc/characterisation.md` | how the Liberty and Verilog views are measured, and the checks on them |
| `doc/study/` | topologies read from the study, sizings and bench studies, each with the command that made its tables |
| `doc/design_review.rst` | every finding of every design review, with severity, fix and the test or run that covers it |
| `doc/datasheets/` | one datasheet per cell, tables only, generated by `python -m nushift.datasheet CELL` and copied by `make views`; `make datasheets` adds its plots (delay and energy against VDDL, a layout picture) in `build/datasheets/` |

The plan is the nushift architecture document. What is not met or not built yet is in
`signoff/pending`, which CI prints.

## Benches

The specification's rows are measured by plain ngspice decks under `benches/`, listed as
`[[bench]]` entries in `signoff/nushift.toml`. signoff runs each deck at every corner on the
extracted netlists and judges the figures it prints against `signoff/nushift.limits.toml`.

### Delay against the VDDL logic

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

These are the figures on the extracted netlists (`signoff sim signoff/nushift.toml fo4 -j 1`,
on the cells of `make layouts`). Rise and fall are OUT's edges, and a stage's output edges.

| corner | stage rise / fall | nu_lc_tcm rise / fall | nu_lc_tcm over FO4 | nu_lc_pccm4 rise / fall | nu_lc_pccm4 over FO4 |
|---|---|---|---|---|---|
| tt, 25 C, 250 mV | 510.9 / 571.6 ns | 522.4 / 857.8 ns | 1.27 | 724.4 / 989.9 ns | 1.58 |
| tt, 25 C, 0.5 V | 2.354 / 2.328 ns | 3.626 / 4.585 ns | 1.75 | 9.018 / 6.772 ns | 3.37 |
| ss, -40 C, 250 mV | 164.0 / 173.2 us | 146.3 / 325.3 us | 1.40 | 190.8 / 339.6 us | 1.57 |
| ss, -40 C, 0.5 V | 35.53 / 32.97 ns | 43.87 / 70.13 ns | 1.66 | 98.12 / 76.61 ns | 2.55 |
| ss, 125 C, 250 mV | 162.7 / 200.3 ns | 188.9 / 202.5 ns | 1.08 | 273.4 / 262.1 ns | 1.48 |
| ss, 125 C, 0.5 V | 2.261 / 2.236 ns | 3.817 / 4.305 ns | 1.81 | 12.81 / 7.591 ns | 4.54 |

Neither converter meets its row at any corner, and both rows stand in `signoff/pending`. Note
that the converter also slows the stage that drives it. That stage takes 1.5 to 1.9 stage delays
at every corner, against one for a stage with four inverter loads. At every 250 mV corner the
falling edge on IN lies beyond the Liberty's slew axis (at tt, 2.2 us from 90 % to 10 % against
805 ns at the axis' end).

#### Check against the kit's FO4 table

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
each printed ratio by hand against the printed delays.

#### Why not the Liberty's fastest slew

The characterised Liberty starts its slew axis at 0.6 ns (0.5 V), 8.05 ns (tt, 250 mV), 2.84 ns
(ss, 125 C, 250 mV) and 2.24 us (ss, -40 C, 250 mV). That is 3.7 to 75 times shorter than the
chain's stage delay above, and 7 to 294 times shorter than the edge that the logic puts on IN
(10-90 %).
The converter's delay depends strongly on that edge. In the committed Liberty at tt, 0.5 V and
10 fF, the TCM's mean delay is 1.42 ns at 0.6 ns slew and 3.96 ns at 6 ns, so it grows by about
half of the input slew (0.60 and 1.69 stage delays of 2.34 ns). A ratio taken at the fastest
slew would therefore flatter the cell, and we drive IN from the logic.

## Benchmark figures

Figures, never gates: the solvers' limit is a deterministic-time count, and CI has no timed
test. `python -m nushift.layout CELL` prints the solver times on every build, and
`make bench-times` prints the ngspice time of each bench run of the last sign-off.

| figure | value | run that made it |
|---|---|---|
| nu_lc_tcm placement, three stages (load estimate, width, span) | 17.7 s wall, 2.07 deterministic | `python -m nushift.layout nu_lc_tcm` in the layouts stage of `.ci/run` (beside the PCCM4's layout), one CP-SAT worker, 2026-12-20 |
| nu_lc_tcm routing, two stages (load estimate, wire) | 6.7 s wall, 0.76 deterministic | same run |
| nu_lc_pccm4 placement and routing (two five-high stacks as units) | placement 7.8 s wall, 0.74 deterministic; routing 6.0 s wall, 0.63 deterministic | `python -m nushift.layout nu_lc_pccm4`, same run |
| nu_lc_tcm characterisation, six corners (130 transients, 2 leakage points and two pulse-width searches a corner, on 13 input slews) | 58.3 s wall with 8 ngspice runs at once | `python -m nushift.characterise nu_lc_tcm -j 8` in the characterisation stage of `.ci/run`, 2026-12-20 |
| the same before the slew axis had 13 points (50 transients a corner, 5 input slews) | 28.9 s wall with 8 ngspice runs at once | `make -j8 views-built` on the commit before the change, on this 8-core machine with nothing else running, 2026-12-20 |
| the same with 4 and with 2 ngspice runs at once, 5 slews against 13 | `-j 4`: 60.1 s against 98.2 s (224 s against 373 s of CPU); `-j 2`: 118.6 s against 223.5 s | `python -m nushift.characterise nu_lc_tcm -j 4` and `-j 2` before and after the change, back to back, while other builds shared the machine (load average 0.7 to 7), 2026-12-20 |
| parasitics bench (`benches/tcm_parasitics.sp`), ngspice analysis time at its one corner | 2.1 s | `make test` then `make bench-times`, within `.ci/run`, 2026-12-20 |
| edge bench (`benches/edges.sp`), ngspice analysis time per corner | 1.3 to 2.0 s, 9.1 s for the six corners (105 to 148 s a corner with the former 1 ns step) | the deck rows of `python benches/edges_step.py --all --versions default_tol deck fine`, 2026-12-20; the former figures from `python benches/edges_step.py --all --versions 1ns deck fine` (`doc/study/edge_bench_step.md`) |
| FO4 bench (`benches/fo4.sp`), ngspice analysis time per corner | 26 to 37 s, 3 min 29 s wall for the six corners one at a time | `signoff sim signoff/nushift.toml fo4 -j 1` while other builds shared the machine, 2026-12-20 |
| `tests/test_fo4_bench.py` (two runs of the FO4 bench and one stopped at its operating point) | 45 s wall | `.venv/bin/python -m pytest tests/test_fo4_bench.py`, same day |
| `.ci/run` stages on a clean clone | install 46 s, layouts 22 s, characterisation 57 s, tests and sign-off 295 s | `HOME=$(mktemp -d) bash .ci/run` on this 8-core machine, 2026-12-20, with nu_lc_tcm and nu_lc_pccm4 |
