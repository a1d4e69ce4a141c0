# Characterisation

Both converters of the library, nu_lc_tcm and nu_lc_pccm4, are characterised (the Makefile's
`CHARACTERISED`), and each corner's Liberty holds the two cells. A cell is characterised on
exactly the netlist that signoff simulates, `build/extracted/CELL.spice` from `signoff extract`,
with the kit's models (`cornerMOSlv.lib`, section `mos_tt` or `mos_ss`).
`python -m nushift.characterise CELL` writes `build/char/CELL.json`, and
`python -m nushift.liberty CELL ...` turns the JSON files into one Liberty file a corner,
`build/lib/nushift_CORNER.lib`, and a Verilog model a cell, `build/verilog/CELL.v`. The Makefile
runs both as part of `make views-built`. `make views` copies the results into `lib/` and
`verilog/`, and signoff's `rebuilt` check compares those copies with a fresh build.

Each ngspice run gets its own folder under `build/char/CELL/CORNER/` with a `.spiceinit` that
holds the kit's `osdi` lines and `set num_threads=1`, so nothing depends on HOME or on the PDK
variable. The number of runs at once is `-j` (the Makefile passes `JOBS`, by default the
machine's core count).

## Time scale of a corner

The converters' edges span four decades, from about a nanosecond at 0.5 V to tens of
microseconds at ss, -40 C, 250 mV. As in the edge bench (study "Edge bench: period and step per
corner"), each corner's time scale is an expected edge: 2 fC over the current of the weaker of
two reference devices (1 um of `sg13_lv_nmos` and of `sg13_lv_pmos` at |Vgs| = |Vds| = VDDL),
and at least 20 ns. It belongs to the corner, not to the cell, so both converters have the same
input slews.

| corner | expected edge | input slews in the tables |
|---|---|---|
| tt_025C_1v20_vddl0v25 | 268 ns | 8.05 ns to 805 ns |
| tt_025C_1v20_vddl0v50 | 20 ns | 0.6 ns to 60 ns |
| ss_m40C_1v08_vddl0v25 | 74.8 us | 2.24 us to 224 us |
| ss_m40C_1v08_vddl0v50 | 20 ns | 0.6 ns to 60 ns |
| ss_125C_1v08_vddl0v25 | 94.6 ns | 2.84 ns to 284 ns |
| ss_125C_1v08_vddl0v50 | 20 ns | 0.6 ns to 60 ns |

(from `build/char/nu_lc_tcm.json` and `build/char/nu_lc_pccm4.json`, written by
`python -m nushift.characterise CELL -j 2` in `make -j1 JOBS=2 views-built`.)

The tables have thirteen input slews, six a decade from 0.03 to 3 expected edges (0.03, 0.044,
0.065, 0.095, 0.14, 0.20, 0.30 and so on up to 3), so neighbouring slews are 1.47 times apart.
The loads are 1, 3, 10, 25 and 50 fF, from a short wire to about five x1 inputs on a long wire, and
50 fF is the Liberty's max_capacitance.

The slew axis is this fine because delay is concave in input slew and STA reads a table
linearly between grid points, so it reads delays short there. The earlier axis had two slews a
decade (0.03, 0.1, 0.3, 1 and 3 expected edges), and at ss_125C_1v08_vddl0v50 with a 35 ns
input slew and 35 fF its fall delay read 6 % under a second simulation. The study "Liberty
slew axis" gives the worst reading between grid points for two, three, four and six slews a
decade at every corner.

Each transient starts at the DC point, ramps IN after one expected edge, and runs twelve
expected edges past the end of the ramp. The maximum step is a fiftieth of an expected edge.
OUT's own edges are a few nanoseconds even where the core takes tens of microseconds, so the
runs use `reltol=1e-4 trtol=1 chgtol=1e-18 abstol=1e-15`, which let ngspice's
truncation-error control shorten the step on OUT's edges. OUT must end within 2 % of VDDH of
its rail, or the run is an error.

### Run lengths for a slower cell

The run lengths follow the corner and not the cell, so a slower converter only uses more of
each run. Every run checks that it was long enough. A table run whose OUT has not settled, a
pulse search whose longest pulse gives no full swing, and a second simulation whose OUT is not
back at its rail all stop with an error, so a sizing that outgrows them fails rather than
reading short. With the cells as drawn now, the slowest table delay uses at most 18 % of the
twelve settling edges for the TCM and at most 37 % for the PCCM4:

| corner | expected edge | slowest table delay, nu_lc_tcm | slowest table delay, nu_lc_pccm4 |
|---|---|---|---|
| tt_025C_1v20_vddl0v25 | 268 ns | 518 ns | 634 ns |
| tt_025C_1v20_vddl0v50 | 20 ns | 22.8 ns | 29.1 ns |
| ss_m40C_1v08_vddl0v25 | 74.8 us | 150 us | 171 us |
| ss_m40C_1v08_vddl0v50 | 20 ns | 42.7 ns | 87.0 ns |
| ss_125C_1v08_vddl0v25 | 94.6 ns | 183 ns | 236 ns |
| ss_125C_1v08_vddl0v50 | 20 ns | 20.9 ns | 28.8 ns |

(the greatest entry of the two delay tables, from the same JSON files.) The pulse search
starts from four times the slowest delay of its edge plus four fastest slews, and the shortest
pulses found lie at 1.3 % to 13 % of that for either cell. Twelve halvings then resolve the
shortest pulse to within 1.9 % of its width, well inside the 10 % margins of its check.

OUT settles within each run, but the PCCM4's node x does not. After IN falls it recovers over
tens of microseconds, so its tables give the edges that follow a long quiet time at the DC
point, and a rise that comes soon after a fall is faster than they say. The checks below show
how far.

## Definitions

| figure | how it is measured |
|---|---|
| delay | IN at 50 % of VDDL to OUT at 50 % of VDDH |
| output slew | 10 % to 90 % of VDDH; `slew_derate_from_library` is 1 |
| input slew | 10 % to 90 % of VDDL, on a straight ramp (the full ramp lasts slew / 0.8) |
| internal energy | energy from VDDH and VDDL over the run, less the static power of the states before and after IN's 50 % point, less C VDDH^2 of the load on a rising edge |
| input capacitance | charge delivered by the IN source over a whole edge, over VDDL, at the fastest slew and the lightest load, for rise and fall separately. IN's `capacitance` in the Liberty is the larger of the two |
| leakage | DC power from VDDH and VDDL with IN held at 0 and at VDDL; `cell_leakage_power` is their mean |
| min_pulse_width_high, _low | the shortest IN pulse, between its 50 % points, after which OUT passes 90 % (10 %) of VDDH and returns; bisection over 12 halvings from zero to four times the slowest delay, at the fastest table slew and 10 fF |

Liberty thresholds are given in percent of each pin's own swing, with IN related to VDDL and
OUT to VDDH. The library declares VDDH, VDDL and VSS with `voltage_map`, and each converter
carries `is_level_shifter`, `level_shifter_type : LH` and `level_shifter_data_pin` on IN.
The units are ns, pF, V, uA, nW, and pJ for internal energy.

The Verilog model is `OUT = IN` with a specify delay. Its rise and fall values are the
tt_025C_1v20_vddl0v25 tables at the fourth input slew (0.095 expected edges, 25.5 ns) and the
middle load (10 fF), which `tests/test_liberty.py` checks against the Liberty for every
characterised cell. That slew is the grid point nearest the tenth of an edge at which the
delays were read before the axis was refined. The input slew is set by the logic that drives
the converter, so the slower PCCM4 keeps the same point.

| cell | specify rise / fall |
|---|---|
| nu_lc_tcm | 188 / 182 ns |
| nu_lc_pccm4 | 289 / 293 ns |

(from `verilog/CELL.v`, written by `python -m nushift.liberty nu_lc_tcm nu_lc_pccm4`.)

## Checks on the figures

signoff's `arcs` check simulates delays, slews, capacitance, leakage and energy again at chosen
grid points. The project checks these figures itself, for every characterised cell unless
named:

- A delay on the grid: `benches/edges.sp`, a separate deck with a PULSE source measured on its
  second cycle, is run with its edge set to the table's fastest slew and 10 fF at
  tt_025C_1v20_vddl0v25. Both tables agree with it within 2 %
  (`tests/test_liberty.py::test_characterised_delays_agree_with_the_edge_bench`), except the
  PCCM4's rise. Its table gives 282.1 ns and the bench 270.1 ns, 4.3 % less, because the
  bench's second cycle comes 2.7 us after a fall and x has not recovered by then (see the
  half period of the table-point bench below).
  That case is a listed miss with its row in `signoff/pending`, and the PCCM4's datasheet
  says so under its timing table.
- Delays and slews between grid points: `benches/table_point.sp` drives one rise and one fall
  of IN at a chosen slew and load, and measures on the second cycle. At ss_125C_1v08_vddl0v50,
  35 ns and 35 fF, the four timing tables read by bilinear interpolation must agree with it
  within 2 % of the simulated value. The same test reads that corner's Liberty with the earlier
  axis (`tests/cases/liberty/`) and must find the TCM's fall delay more than 2 % short.
  `python -m nushift.confirm CELL CORNER --point SLEW_NS LOAD_FF` runs the check at any point
  of the built Liberty.
- The half period of that bench: the tables are measured from the DC point, so the second
  cycle must start from the same state. The bench's half period starts at the input edge plus
  20 delays of the slower edge and is doubled, at most five times, until both second-cycle
  delays are within 0.5 % of the first cycle's. The TCM agrees at once. The PCCM4 does not,
  because its node x recovers over tens of microseconds after IN falls, so a second cycle
  that comes too soon rises early. At ss_125C_1v08_vddl0v50, 27.85 ns and 25 fF (a grid
  point), the second cycle's rise was 3.19 % from the first with 20 delays, 2.22 % with 40,
  1.35 % with 80, 0.65 % with 160 and 0.20 % with 320, where the tables agree with it within
  0.20 % (`python -m nushift.confirm nu_lc_pccm4 ss_125C_1v08_vddl0v50 --point 27.85 25`). At
  35 ns and 35 fF it also took 320 delays, and the four tables then agree within 0.66 % (the
  same command with `--point 35 35`).
- The slew axis: in every table of every built Liberty, neighbouring input slews must be at
  most a factor of 2 apart (`tests/test_liberty.py::test_built_liberty_has_neighbouring_slews_at_most_2_apart`).
- Input capacitance: `python -m nushift.confirm CELL CORNER --input-cap` measures IN's charge
  in the table-point bench at the tables' fastest slew and lightest load, on the first cycle
  and over the characteriser's own window (the ramp and twelve expected edges). `rise_capacitance`,
  `fall_capacitance` and `capacitance`, the larger of the two, must agree with it within 2 %.
  The window matters for the PCCM4, whose node x keeps drawing charge through IN after OUT has
  settled: over a longer window, or on a second cycle, the fall figure moves by up to 2 %.
  In CI this runs at tt_025C_1v20_vddl0v25, where the Liberty's figures are within 0.24 % of
  the bench for the TCM (24.07 and 24.13 fF) and within 0.55 % for the PCCM4 (22.64 and
  22.47 fF) (`python -m nushift.confirm CELL tt_025C_1v20_vddl0v25 --input-cap`).
- min_pulse_width, which signoff does not simulate: `python -m nushift.confirm CELL CORNER`
  runs `benches/min_pulse.sp` with pulses of 1.1 and 0.9 times each value in both polarities.
  The longer pulses must give a full swing and the shorter ones must not. In CI this runs at
  tt_025C_1v20_vddl0v25, where a copy of the Liberty with either value halved must fail too.
  A swap can only be seen where the two values differ by more than the 10 % margins, so the
  swapped copy is checked at the corner where they differ most, leaving out corners where 0.9
  times the shorter value is no longer than the input edge, and the test requires them to
  differ by a quarter there (at present ss_125C_1v08_vddl0v25 for the TCM and
  ss_125C_1v08_vddl0v50 for the PCCM4).

The benches `min_pulse.sp` and `table_point.sp` name nu_lc_tcm on their `XDUT` line, and
`nushift.confirm` puts the checked cell there for each run.

The characteriser itself is tested against an ideal switched-RC converter
(`tests/cases/characterise/rc_converter.sp`) whose delays are R C ln 2, slews R C ln 9,
shortest pulses R C ln 10, and whose internal energies are C_OUT VDDH^2 on the rise and
C_VDDL VDDL^2 on the fall. Rise and fall use different resistors, so a swapped edge fails
(`tests/test_characterise.py`).
