# nushift

Radiation-hardened level-converter and clock-buffer cells at pad-ring pitch for the IHP SG13G2
kit. Front-end logic at VDDL = 0.25 to 0.50 V reaches the 1.2 V clock and I/O domain (VDDH)
through cells that drop into a ring of 80 um wide blocks, fed from Metal5 straps.

## Two commands

    make          # build every view of every cell, then sign off
    make test     # the project's tests, then the whole sign-off

Both do their own set-up on a fresh machine once `.ci/run` (or the three lines it runs before
`make`) has made the project venv: `python3 -m venv .venv && .venv/bin/pip install -e .`.

## Tools the project needs

| tool | what for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF, originality, and later logic, Liberty and arcs. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is on `signoff/pending` |
| the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | layer map, rule table, pad LEF, ngspice models; read by `nushift/kit.py`, never copied |
| Python 3.11 with the packages pinned in `pyproject.toml` | the generator: OR-Tools CP-SAT for placement and routing, klayout.db for drawing |
| ngspice, Magic, Netgen, KLayout | called by `signoff` and by the benches |

## What is built

| file | rule in the Makefile | made by |
|---|---|---|
| `build/gds/CELL.gds` | `build/gds/%.gds` | `python -m nushift.layout CELL` (place, route, draw) |
| `build/lef/CELL.lef` | `build/lef/%.lef` | `python -m nushift.lef CELL`; committed copy in `lef/` (`make views`) |
| `build/extracted/CELL.spice` | `build/extracted/%.spice`, or `make CELL-extracted` | `signoff extract signoff/nushift.toml CELL` |

The plan is the nushift architecture document; the template's values and their reasons are in
`docs/template.md`; what is not met or not built yet is in `signoff/pending`, printed by CI.

## Benchmark figures

Solver times are printed by `python -m nushift.layout CELL` on every build; they are figures,
never gates (the solver's limit is a deterministic-time count).
