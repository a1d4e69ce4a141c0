# nushift review table

One row per finding of "Design review of the architecture, round one", naming the test or run that
shows its fix holds, or 'not built yet' with the issue part that builds it. Issue numbers are
those of the project's issue list. The second review's cases are in "Cases from a second review
of the plan" (`doc/design_review.rst`).

| id | finding, short | shown by | state |
|---|---|---|---|
| O1 | built views overwrote the committed ones | `nushift.lef` writes `build/lef/` only; `[[rebuilt]]` in `signoff/nushift.toml` compares `lef/*.lef` with `build/lef/*.lef` in every `signoff run` (check `rebuilt`); `tests/test_views.py::test_rebuilt_compares_committed_with_built` | holds for lef/; lib/ and verilog/ come with characterisation (issue 3, parts 1 and 2) |
| O2 | the ring segment as a library cell had no views | not built yet | ring segment and abutment array in `signoff/ring.toml` (later issue; listed in `signoff/pending`) |
| O3 | ngspice found no PSP model with an empty HOME | not built yet | the characteriser's own `.spiceinit` per run folder (issue 3, part 1); `nushift.kit.Kit.osdi_lines()` already reads the kit's osdi lines with absolute paths (`tests/test_kit.py`) |
| O4 | rule names differ between the rules document and the kit's table | `tests/test_kit.py::test_used_rule_resolves` (every rule in `USED_RULES`), `test_unknown_rule_fails`, `test_dotted_and_table_spelling_agree`; `tests/test_template.py::test_template_reads_only_listed_rules` | holds |
| L1 | the 1 MHz energy row passed when the cell did not convert | not built yet | swing row beside the energy bench (issue 3, part 4) |
| L2 | a fault build that re-characterised turned a catch into a crash | the Makefile's `nu_lc_tcm-extracted` target stops after `signoff extract`; the fault itself is not built yet | `tcm_in_inb_swapped` fault (issue 3, part 6) |
| L3 | a cascode gate cut in the schematic slipped through | not built yet | PCCM4 fault planted in the layout (nu_lc_pccm4's issue) |
| L4 | abutments left untested | side keep-out: `tests/test_template.py::test_keepout_on_drawn_gds` measures every layer of the drawn GDS against half its largest spacing rule, and `test_keepout_check_sees_a_shape_one_grid_too_close` shows the measurement sees a shape 5 nm inside | keep-out holds; the Eulerian abutment array is not built yet (listed) |
| L5 | a supply in the Verilog function reads as logic 0 | `signoff/nushift.toml` sets bias = {VDDL = "vddl", VDDH = "vdd"}; `tests/test_views.py::test_bias_names_the_two_supplies` | holds for the configuration; the Verilog comes with issue 3, part 2 |
| B1 | stage budgets summed to about 90 minutes | `.ci/run` prints each stage's time | layout and sign-off stages measured by each CI run; characterisation budget comes with issue 3 |
| B2 | fault copies re-ran characterisation | same fix as L2: not built yet | issue 3, part 6 |
| B3 | the ring as a library cell doubled the model work | same fix as O2: not built yet | ring segment issue |
| B4 | the critical-charge search on every node cost hours | not built yet | release 2 charge-injection table |
| B5 | run-stamped plots churned the repository | not built yet | datasheets (issue 3, part 7) |
