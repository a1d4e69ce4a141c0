# Characterisation

Both converters of the library, nu_lc_tcm and nu_lc_pccm4, are characterised (the Makefile's
`CHARACTERISED`), and each corner's Liberty holds the two cells. The same code characterises the
clock buffer nu_clkbuf_x8, whose input is on VDDH (section "A cell whose input is on VDDH"
below). A cell is characterised on exactly the netlist that signoff simulates,
`build/extracted/CELL.spice` from `signoff extract`, with the kit's models (`cornerMOSlv.lib`,
section `mos_tt` or `mos_ss`).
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
and at least 20 ns. It belongs to the corner and to the supply of IN, not to the cell, so both
converters have the same input slews.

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
| delay | IN at 50 % of its supply (VDDL on a converter) to OUT at 50 % of VDDH |
| output slew | 10 % to 90 % of VDDH; `slew_derate_from_library` is 1 |
| input slew | 10 % to 90 % of IN's supply, on a straight ramp (the full ramp lasts slew / 0.8) |
| internal energy | energy from VDDH and VDDL over the run, less the static power of the states before and after IN's 50 % point, less C VDDH^2 of the load on a rising edge |
| input capacitance | charge delivered by the IN source over a whole edge, over IN's supply, at the fastest slew and the lightest load, for rise and fall separately. IN's `capacitance` in the Liberty is the larger of the two |
| leakage | DC power from VDDH and VDDL with IN held at 0 and at its supply; `cell_leakage_power` is their mean |
| min_pulse_width_high, _low | the shortest IN pulse, between its 50 % points, after which OUT passes 90 % (10 %) of VDDH and returns; bisection over 12 halvings from zero to four times the slowest delay, at the fastest table slew and the middle load (10 fF on a converter's grid) |

Liberty thresholds are given in percent of each pin's own swing, and each pin is related to the
supply that its intent names (IN of a converter to VDDL, every other pin to VDDH). The library
declares VDDH, VDDL and VSS with `voltage_map`, and each converter carries `is_level_shifter`,
`level_shifter_type : LH` and `level_shifter_data_pin` on IN.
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
grid points. The project checks these figures itself, for both converters unless named (the
buffer's checks close the next section):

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
`nushift.confirm` puts the checked cell there for each run. It also sets IN's high level in
both benches (`vin`) to the supply that the cell's intent names. In `min_pulse.sp` the load on
OUT (`cl`) and the input slew are those of the characteriser's pulse search, `pulse_load_f` and
`pulse_slew_s` in `build/char/CELL.json` (10 fF for a converter, 100 fF for the buffer). The
slew must equal the Liberty's fastest slew, so a Liberty and a characterisation from different
runs stop the check.

The characteriser itself is tested against an ideal switched-RC converter
(`tests/cases/characterise/rc_converter.sp`) whose delays are R C ln 2, slews R C ln 9,
shortest pulses R C ln 10, and whose internal energies are C_OUT VDDH^2 on the rise and
C_VDDL VDDL^2 on the fall. Rise and fall use different resistors, so a swapped edge fails
(`tests/test_characterise.py`).

## A cell whose input is on VDDH

nu_clkbuf_x8 is a non-inverting clock buffer of two inverters on VDDH. Its IN swings to VDDH,
and its VDDL port is only the strap that passes through the cell. The intent says so
(`supply = "VDDH"` on IN in `[pins]`), and the characteriser, the Liberty writer and the checks
take IN's levels, the time scale and the grid from that key. Nothing in the code picks the cell
by its name.

The reference devices run at |Vgs| = |Vds| = VDDH, and the expected edge is 70 fC over the
weaker current, without the 20 ns floor that the VDDL core needs. The input slews are nine
multiples of that edge, four a decade from 0.03 to 3, so neighbouring slews are 1.78 times
apart. At tt they run from 10 ps to 1 ns, around the ring's clock edge of 50 to 150 ps. The
loads are 5, 20, 50, 100, 200 and 500 fF, the clock nets that the buffer serves, and 500 fF is
its max_capacitance. Each transient settles for four expected edges after the ramp, not
twelve, and the step is again a fiftieth of an edge.

| corners | expected edge | input slews in the tables |
|---|---|---|
| tt_025C_1v20_vddl0v25 and _vddl0v50 | 331 ps | 9.92 ps to 992 ps |
| ss_m40C_1v08_vddl0v25 and _vddl0v50 | 555 ps | 16.6 ps to 1.66 ns |
| ss_125C_1v08_vddl0v25 and _vddl0v50 | 577 ps | 17.3 ps to 1.73 ns |

(from `build/char/nu_clkbuf_x8.json`.)

No device of the buffer is on VDDL, so its figures do not depend on VDDL. The characteriser
simulates the first corner of each process, VDDH and temperature in the limits file (the
250 mV corners) and copies its figures to the 500 mV corner, whose entry in the JSON names the
simulated corner as `repeat_of`. `nushift.liberty` refuses such an entry unless the named
corner is there, was simulated itself, has the same process, VDDH and temperature and the same
figures. The repeated cell's Liberty starts with a comment that names the corner and its VDDL.
The only figure that VDDL reaches at all is its share of the internal energy, through the
strap's coupling capacitance: 0.08 fC an edge at tt, so at most 0.1 % of the energy at 500 mV.
Leakage is the power from VDDH and VDDL, as for the converters. With IN held at VDDH, the IN
source also delivers 78.9 pW of gate leakage at tt. signoff's arcs check counts it and reads
773.4 pW against the Liberty's 694.5 pW, inside its factor of 1.35 (the IN source's power was
printed by one extra run of the characteriser's leakage deck, outside any test).

Six corners took 42.7 s and 36.4 s wall in two runs with 2 ngspice runs at once, because only
three are simulated. Each of those needs a reference run, a leakage run, two table runs of 54
transients and two pulse searches of 14 runs (`python -m nushift.characterise nu_clkbuf_x8 -j 2`,
2026-12-21, while other engineers' runs shared the machine at a load average of 0.6 and 2.0).

The Liberty writes the buffer as a plain cell, without `is_level_shifter`,
`level_shifter_type`, `input_signal_level`, `level_shifter_data_pin` or `output_signal_level`,
and relates IN to VDDH. VDDL remains a `pg_pin`, which the LEF's strap pin needs, with
`std_cell_main_rail : false`. The Verilog's table entry (3, 2) is 0.17 expected edges (56 ps)
and 50 fF on this grid, and gives 85.8 ps rising and 85.1 ps falling
(`python -m nushift.liberty nu_lc_tcm nu_lc_pccm4 nu_clkbuf_x8`).

The checks on the buffer are these:

- The characteriser runs on an ideal VDDH stand-in (`tests/cases/characterise/rc_buffer.sp`)
  at tt_025C_1v20_vddl0v25, where a swing to VDDL would never reach the switches' VDDH / 2.
  Delays, slews, energies, shortest pulses and input capacitance agree with the closed forms
  within 0.5 % (`tests/test_characterise.py`).
- `benches/table_point.sp` at ss_125C_1v08_vddl0v50, 130 ps and 150 fF, between grid points
  of a repeated corner, so the bench runs at a VDDL that the characteriser did not use. The
  four timing tables agree with it within 0.34 %
  (`python -m nushift.confirm nu_clkbuf_x8 ss_125C_1v08_vddl0v50 --point 0.13 150`).
- Input capacitance in the same bench at tt_025C_1v20_vddl0v25, as for the converters. The
  Liberty's 13.72 fF agrees with it within 0.04 %
  (`python -m nushift.confirm nu_clkbuf_x8 tt_025C_1v20_vddl0v25 --input-cap`).
- min_pulse_width, which signoff does not simulate: `benches/min_pulse.sp`, as for the
  converters, with IN swinging to VDDH at the fastest slew and 100 fF on OUT. In CI this runs
  at tt_025C_1v20_vddl0v25, where a copy of the Liberty with either value halved or doubled
  must fail too. OUT passes the 90 % and 10 % thresholds by 71 mV or more at 1.1 times each
  value and misses them by 105 mV or more at 0.9 times
  (`python -m nushift.confirm nu_clkbuf_x8 tt_025C_1v20_vddl0v25`). The run's step is a
  hundredth of the longest pulse, where the converters take a 400th. No swap is checked,
  because the two values lie within 1.6 % of each other at every corner.
- `signoff run` with `--only liberty,logic,arcs -j 2` passed every item of the buffer at all
  six corners: 31 liberty, 12 logic and 54 arcs items, among them delays and slews within
  0.5 %, IN's capacitance within 0.1 % and the energy within 0.04 %. It was run on a copy of
  `signoff/nushift.toml` named `nushift_clkbuf`, so that the run left `build/signoff/nushift`
  alone.
