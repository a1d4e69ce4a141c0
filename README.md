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

## Documents

Everything the project writes about its design is under `doc/`.

| file | what it holds |
|---|---|
| `doc/template.md` | the cell frame's values and the reason for each |
| `doc/characterisation.md` | how the Liberty and Verilog views are measured, and the checks on them |
| `doc/study/` | topologies read from the study, sizings and bench studies, each with the command that made its tables |
| `doc/design_review.rst` | every finding of every design review, with severity, fix and the test or run that covers it |
| `doc/datasheets/` | one datasheet per cell (not built yet) |

The plan is the nushift architecture document. What is not met or not built yet is in
`signoff/pending`, which CI prints.

## Benchmark figures

Figures, never gates: the solvers' limit is a deterministic-time count, and CI has no timed
test. `python -m nushift.layout CELL` prints the solver times on every build, and
`make bench-times` prints the ngspice time of each bench run of the last sign-off.

| figure | value | run that made it |
|---|---|---|
| nu_lc_tcm placement, three stages (load estimate, width, span) | 19.4 s wall, 2.94 deterministic | `python -m nushift.layout nu_lc_tcm` (run by `make views-built`), one CP-SAT worker, 2026-12-20 |
| nu_lc_tcm routing, two stages (load estimate, wire) | 7.6 s wall, 0.82 deterministic | same run |
| parasitics bench (`benches/tcm_parasitics.sp`), ngspice analysis time at its one corner | 2.1 s | `make test` then `make bench-times`, within `.ci/run`, 2026-12-20 |
| edge bench (`benches/edges.sp`), ngspice analysis time per corner | 1.3 to 2.0 s, 9.1 s for the six corners (105 to 148 s a corner with the former 1 ns step) | the deck rows of `python benches/edges_step.py --all --versions default_tol deck fine`, 2026-12-20; the former figures from `python benches/edges_step.py --all --versions 1ns deck fine` (`doc/study/edge_bench_step.md`) |
| `.ci/run` stages on a clean clone | install 49 s, layouts 36 s, tests and sign-off 150 s | `HOME=$(mktemp -d) bash .ci/run`, 2026-12-20 |
