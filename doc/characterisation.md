# Characterisation

Every converter is characterised on exactly the netlist that signoff simulates,
`build/extracted/CELL.spice` from `signoff extract`, with the kit's models (`cornerMOSlv.lib`,
section `mos_tt` or `mos_ss`). `python -m nushift.characterise CELL` writes
`build/char/CELL.json`, and `python -m nushift.liberty CELL ...` turns it into one Liberty file a
corner, `build/lib/nushift_CORNER.lib`, and a Verilog model, `build/verilog/CELL.v`. The
Makefile runs both as part of `make views-built`; `make views` copies the results into `lib/`
and `verilog/`, and signoff's `rebuilt` check compares those copies with a fresh build.

Each ngspice run gets its own folder under `build/char/CELL/CORNER/` with a `.spiceinit` that
holds the kit's `osdi` lines and `set num_threads=1`, so nothing depends on HOME or on the PDK
variable. The number of runs at once is `-j` (the Makefile passes the machine's core count).

## Time scale of a corner

The cell's edges span four decades, from about a nanosecond at 0.5 V to tens of microseconds
at ss, -40 C, 250 mV. As in the edge bench (`doc/study/edge_bench_step.md`), each corner's time
scale is an expected edge: 2 fC over the current of the weaker of two reference devices (1 um
of `sg13_lv_nmos` and of `sg13_lv_pmos` at |Vgs| = |Vds| = VDDL), and at least 20 ns.

| corner | expected edge | input slews in the tables |
|---|---|---|
| tt_025C_1v20_vddl0v25 | 268 ns | 8.05 ns to 805 ns |
| tt_025C_1v20_vddl0v50 | 20 ns | 0.6 ns to 60 ns |
| ss_m40C_1v08_vddl0v25 | 74.8 us | 2.24 us to 224 us |
| ss_m40C_1v08_vddl0v50 | 20 ns | 0.6 ns to 60 ns |
| ss_125C_1v08_vddl0v25 | 94.6 ns | 2.84 ns to 284 ns |
| ss_125C_1v08_vddl0v50 | 20 ns | 0.6 ns to 60 ns |

(from `build/char/nu_lc_tcm.json`, written by `python -m nushift.characterise nu_lc_tcm`.)

The input slews are 0.03, 0.1, 0.3, 1 and 3 expected edges, which covers what VDDL logic of the
same corner drives into the cell's 19 fF input. The loads are 1, 3, 10, 25 and 50 fF, from a
short wire to about five x1 inputs on a long wire; 50 fF is the Liberty's max_capacitance.

Each transient starts at the DC point, ramps IN after one expected edge, and runs twelve
expected edges past the end of the ramp. The maximum step is a fiftieth of an expected edge.
OUT's own edges are a few nanoseconds even where the core takes tens of microseconds, so the
runs use `reltol=1e-4 trtol=1 chgtol=1e-18 abstol=1e-15`, which let ngspice's
truncation-error control shorten the step on OUT's edges. OUT must end within 2 % of VDDH of
its rail, or the run is an error.

## Definitions

| figure | how it is measured |
|---|---|
| delay | IN at 50 % of VDDL to OUT at 50 % of VDDH |
| output slew | 10 % to 90 % of VDDH; `slew_derate_from_library` is 1 |
| input slew | 10 % to 90 % of VDDL, on a straight ramp (the full ramp lasts slew / 0.8) |
| internal energy | energy from VDDH and VDDL over the run, less the static power of the states before and after IN's 50 % point, less C VDDH^2 of the load on a rising edge |
| input capacitance | charge delivered by the IN source over a whole edge, over VDDL, at the fastest slew and the lightest load (rise and fall separately) |
| leakage | DC power from VDDH and VDDL with IN held at 0 and at VDDL; `cell_leakage_power` is their mean |
| min_pulse_width_high, _low | the shortest IN pulse, between its 50 % points, after which OUT passes 90 % (10 %) of VDDH and returns; bisection over 12 halvings from zero to four times the slowest delay, at the fastest table slew and 10 fF |

Liberty thresholds are given in percent of each pin's own swing, with IN related to VDDL and
OUT to VDDH. The library declares VDDH, VDDL and VSS with `voltage_map`, and each converter
carries `is_level_shifter`, `level_shifter_type : LH` and `level_shifter_data_pin` on IN.
The units are ns, pF, V, uA, nW, and pJ for internal energy.

The Verilog model is `OUT = IN` with a specify delay. Its rise and fall values are the
tt_025C_1v20_vddl0v25 tables at the second input slew (26.8 ns) and the middle load (10 fF),
which `tests/test_liberty.py` checks against the Liberty.

## Checks on the figures

signoff's `arcs` check simulates delays, slews, capacitance, leakage and energy again at chosen
grid points. Two kinds of figure are checked by the project itself:

- A delay: `benches/edges.sp`, a separate deck with a PULSE source measured on its second
  cycle, is run with its edge set to the table's fastest slew and 10 fF at
  tt_025C_1v20_vddl0v25. Both tables agree with it within 2 %
  (`tests/test_liberty.py::test_characterised_delays_agree_with_the_edge_bench`).
- min_pulse_width, which signoff does not simulate: `python -m nushift.confirm CELL CORNER`
  runs `benches/min_pulse.sp` with pulses of 1.1 and 0.9 times each value in both polarities.
  The longer pulses must give a full swing and the shorter ones must not. In CI this runs at
  tt_025C_1v20_vddl0v25, together with copies of the Liberty whose values are swapped or
  halved, which must fail. A swap can only be seen where the two values differ by more than
  the 10 % margins, so the test first requires them to differ by a quarter there.

The characteriser itself is tested against an ideal switched-RC converter
(`tests/cases/characterise/rc_converter.sp`) whose delays are R C ln 2, slews R C ln 9,
shortest pulses R C ln 10, and whose internal energies are C_OUT VDDH^2 on the rise and
C_VDDL VDDL^2 on the fall. Rise and fall use different resistors, so a swapped edge fails
(`tests/test_characterise.py`).
