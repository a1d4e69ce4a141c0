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
| `build/lib/nushift_CORNER.lib`, `build/verilog/CELL.v` | one grouped rule | `python -m nushift.liberty CELL ...` for the cells of `CHARACTERISED` (nu_lc_tcm, nu_lc_pccm4 and nu_clkbuf_x8); committed copies in `lib/` and `verilog/` (`make views`) |

## A cell's sources

Each cell is a schematic, `cells/CELL/CELL.spice`, and an intent file, `cells/CELL/CELL.toml`,
which gives what the schematic does not: regions, fingers, stacks, hardening and pin positions.
The intent file is read strictly. An unknown table or key, or a missing one, stops the build
with the file and the key named.

| table or key | what it holds | may be left out |
|---|---|---|
| `cell`, `supplies` | the cell's name and its supply ports | no |
| `[regions]` | each region's `kind` (nmos or pmos) and `supply`; where several regions share both, each lists its `devices`; any region may fix its `order` (units left to right) | no; `devices` and `order` yes |
| `[fingers]` | the finger count of every device outside a stack | no |
| `[stacks]` | series stacks, each a list of devices from one end of the chain | yes |
| `[sensitive]` | `pairs` of complementary nodes, whose diffusions get the hardening spacing | no |
| `[coupling]` | `opposing` pairs and `weak` nodes, weighed by the placer and the router | no |
| `[pins]` | each signal pin's `x_um`, `edge` and `supply`, the one of `supplies` whose level it swings to (IN of a converter VDDL, every other pin VDDH) | no |

A cell without a sensitive pair says so with an empty list and a reason, so that a list
emptied by mistake never drops the spacing unseen:

    [sensitive]
    pairs = []
    reason = "why this cell has no pair of complementary nodes"

The same holds for an empty `opposing` or `weak` list in `[coupling]`. A reason beside lists
that are not empty is refused.

A region with a fixed `order` leaves the placer the flips, the shared diffusions, the spacing
and the columns, which it still solves to a proved optimum. nu_lc_ptsm fixes the order of its
rows: with every order free, its first placement stage ended FEASIBLE at the library's
count limit. Its orders are those that `python -m nushift.layout nu_lc_ptsm --free-order`
prints: the placer's optimum for width and then wire with every order free and the load
estimate left out. A test keeps the intent's orders equal to them.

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
| fo4 | `benches/fo4.sp` | IN driven by a stage of a fan-out-of-4 chain of the kit's sg13g2_inv_1 on VDDL, 10 fF on OUT | delay over the chain's stage delay, each edge and slew |
| clkbuf_edges | `benches/clkbuf_edges.sp` | a chain of four nu_clkbuf_x8 from a 0 to VDDH clock with 50 ps edges and a 2 ns period, 100 fF on every OUT; the same chain of the kit's sg13g2_buf_8 beside it | the third buffer's delays, slews and their mismatch, duty-cycle distortion through the four, each mismatch over the kit buffer's; the kit's own set-up (sg13g2_buf_2 driving the cell) for the datasheet |

The clock buffer is not a converter and has a bench of its own. The rows judge the third
buffer of its chain, whose IN carries the edge that the ring's own clock buffer makes, and the
load, the limits and their reasons are in `doc/study/clkbuf_sizing.md`.

The fo4 bench gives a converter's delay in units of the gate delay of the VDDL logic that
drives it, on the edge that logic really makes: IN hangs on a chain stage as one of its four
loads. The deck, its time scale, its figures, its check against the kit's own FO4 delays and
the reason IN is not driven at the Liberty's fastest slew are in `doc/study/delay_over_fo4.md`.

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
there (cell template document, "The LEF abstract"). `tests/test_block.py` places the three
converters and two clock buffers in a row at an exact 80 um pitch through odb, with the second
and the fourth flipped, and routes nets along and across the row with OpenROAD and the
platform's tracks in every test run. The two clock buffers are chained, OUT at the top edge of
one to IN at the bottom edge of the next. OpenROAD's `check_ip` still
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
| `doc/datasheets/` | one datasheet per characterised cell, tables only, generated by `python -m nushift.datasheet CELL` and copied by `make views`. A converter's sheet has the other converter's edge, FO4, energy and static figures beside its own, and nu_clkbuf_x8's has the kit's sg13g2_buf_8 beside it from the same runs. `make datasheets` adds the plots (a converter's delay and energy against VDDL, every cell's layout picture) in `build/datasheets/` |

The plan is the nushift architecture document. What is not met or not built yet is in
`signoff/pending`, which CI prints.

## Benchmark figures

Figures, never gates: the solvers' limit is a deterministic-time count, and CI has no timed
test. `python -m nushift.layout CELL` prints the solver times on every build, and
`make bench-times` prints the ngspice time of each bench run of the last sign-off.

| figure | value | run that made it |
|---|---|---|
| nu_lc_tcm placement, three stages (load estimate, width, span) | 17.7 s wall, 2.07 deterministic | `python -m nushift.layout nu_lc_tcm` in the layouts stage of `.ci/run` (beside the PCCM4's layout), one CP-SAT worker, 2026-12-20 |
| nu_lc_tcm routing, two stages (load estimate, wire) | 6.7 s wall, 0.76 deterministic | same run |
| nu_lc_pccm4 placement and routing (two five-high stacks as units) | placement 7.8 s wall, 0.74 deterministic; routing 6.0 s wall, 0.63 deterministic | `python -m nushift.layout nu_lc_pccm4`, same run |
| nu_lc_ptsm placement, every row's order fixed by its intent | 1.3 s wall, 0.01 deterministic | `python -m nushift.layout nu_lc_ptsm` in the layouts stage of `.ci/run`, beside the other two layouts, 2026-12-20 |
| nu_lc_ptsm routing, two stages (load estimate, wire), 40 tracks in five regions | 345.5 s wall, 62.9 deterministic over both stages (the limit is 60 a stage) | same run; the layouts stage took 351 s, against 23 s before the PTSM |
| nu_lc_ptsm free order (width, then span, without the load estimate) | 2 min 39 s wall | `python -m nushift.layout nu_lc_ptsm --free-order`, 2026-12-20 |
| nu_clkbuf_x8 placement and routing, every row's order fixed by its intent | placement 0.08 s wall, 0.001 deterministic; routing 1.2 s wall, 0.16 deterministic | `python -m nushift.layout nu_clkbuf_x8`, while other builds shared the machine, 2026-12-21 |
| nu_clkbuf_x8 placement with every order free and the load estimate in | 0.24 s wall for the present sizing; 98.8 s wall, 14.0 deterministic, for the first sizing (XMP2 in four fingers) | `python -m nushift.layout nu_clkbuf_x8` on a copy of the intent without its orders, while other builds shared the machine, 2026-12-21 |
| nu_clkbuf_x8 characterisation, three simulated corners of six (9 input slews by 6 loads, leakage and two pulse-width searches each) | 36.4 and 42.7 s wall with 2 ngspice runs at once | `python -m nushift.characterise nu_clkbuf_x8 -j 2`, twice, while other builds shared the machine, 2026-12-21 |
| nu_lc_ptsm schematic sweep, 35 sizings at four corners beside the TCM and the PCCM4 | 25 min with 3 ngspice runs at once | `python benches/ptsm_sizing.py --compact --beside first`, 2026-12-20 (`doc/study/ptsm_sizing.md`) |
| nu_lc_tcm characterisation, six corners (130 transients, 2 leakage points and two pulse-width searches a corner, on 13 input slews) | 58.3 s wall with 8 ngspice runs at once | `python -m nushift.characterise nu_lc_tcm -j 8` in the characterisation stage of `.ci/run`, 2026-12-20 |
| the same before the slew axis had 13 points (50 transients a corner, 5 input slews) | 28.9 s wall with 8 ngspice runs at once | `make -j8 views-built` on the commit before the change, on this 8-core machine with nothing else running, 2026-12-20 |
| nu_lc_pccm4 characterisation, the same runs | 278.4 s wall with 2 ngspice runs at once, where nu_lc_tcm took 203.1 and 206.4 s in two earlier builds | `python -m nushift.characterise CELL -j 2` in `make -j1 JOBS=2 views`, one cell after the other, while other builds shared the machine (load average about 4), 2026-12-20 |
| the same with 4 and with 2 ngspice runs at once, 5 slews against 13 | `-j 4`: 60.1 s against 98.2 s (224 s against 373 s of CPU); `-j 2`: 118.6 s against 223.5 s | `python -m nushift.characterise nu_lc_tcm -j 4` and `-j 2` before and after the change, back to back, while other builds shared the machine (load average 0.7 to 7), 2026-12-20 |
| parasitics bench (`benches/tcm_parasitics.sp`), ngspice analysis time at its one corner | 2.1 s | `make test` then `make bench-times`, within `.ci/run`, 2026-12-20 |
| edge bench (`benches/edges.sp`), ngspice analysis time per corner | 1.3 to 2.0 s, 9.1 s for the six corners (105 to 148 s a corner with the former 1 ns step) | the deck rows of `python benches/edges_step.py --all --versions default_tol deck fine`, 2026-12-20; the former figures from `python benches/edges_step.py --all --versions 1ns deck fine` (`doc/study/edge_bench_step.md`) |
| FO4 bench (`benches/fo4.sp`), ngspice analysis time per corner | 26 to 37 s, 3 min 29 s wall for the six corners one at a time | `signoff sim signoff/nushift.toml fo4 -j 1` while other builds shared the machine, 2026-12-20 |
| one datasheet (edge, energy, static and FO4 benches at six corners) | 133.5 s wall, of which the six FO4 runs take 27 to 32 s each; 26.9 s before the FO4 section | `python -m nushift.datasheet nu_lc_pccm4 -j 2` with and without the FO4 section, while other builds shared the machine, 2026-12-20 |
| `tests/test_fo4_bench.py` (two runs of the FO4 bench and one stopped at its operating point) | 45 s wall | `.venv/bin/python -m pytest tests/test_fo4_bench.py`, same day |
| `.ci/run` stages on a clean clone held to two cores, four cells, three of them characterised, against the plan's budget (nushift architecture, section 10) | install 58 s (budget 1 min), layouts 345 s (5 min), characterisation and datasheets 812 s (7 min for two converters, a buffer and their datasheets), tests and sign-off 1525 s (pytest 1176 s, 1239 tests, against 12 min; signoff run and the bench times 349 s, against 15 min), 45.7 min in all; over budget in layouts, characterisation and tests, each a row of `signoff/pending` | `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone of a939520, 2026-12-21, while the run below held the other six cores of this 8-core machine |
| the same on six cores | install 53 s, layouts 340 s, characterisation and datasheets 289 s, tests and sign-off 1349 s (pytest 1169 s), 33.9 min in all | `taskset -c 2-7`, the same commit, beside the run above |
| `.ci/run` stages on a clean clone held to two cores, four cells, three of them characterised | install 46 s, layouts 350 s, characterisation and datasheets 774 s, tests and sign-off 1741 s (pytest 1317 s, 1235 tests, then signoff run and the bench times 424 s), 48.5 min in all | `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone of a896449, 2026-12-21, while the run below held the other six cores of this 8-core machine |
| the same on six cores | install 47 s, layouts 306 s, characterisation and datasheets 259 s, tests and sign-off 1391 s (pytest 1212 s), 33.4 min in all | `taskset -c 2-7`, the same commit, beside the run above |
| `.ci/run` stages on a clean clone | install 43 s, layouts 23 s, characterisation and datasheets 211 s, tests and sign-off 1188 s (pytest 1093 s, 916 tests), 24.4 min in all | `HOME=$(mktemp -d) bash .ci/run` on this 8-core machine with nothing else running, 2026-12-20, with both converters characterised and the FO4 bench |
| the same before the PCCM4 was characterised and the FO4 bench was added | install 46 s, layouts 22 s, characterisation 57 s, tests and sign-off 295 s | same command, earlier the same day |
