nushift TCM parasitics bench: schematic and extracted nu_lc_tcm in one run at 1 MHz, energy per cycle, delays, ratios

* The models, the temperature, {vdd} (VDDH) and {vddl} come from the caller, with two cells:
* nu_lc_tcm (extracted) and nu_lc_tcm_schematic (the schematic, renamed by
* benches/tcm_parasitics.py). Ports of both: IN OUT VDDH VDDL VSS.
XSCH in out_sch vddh_sch vddl_sch 0 nu_lc_tcm_schematic
XEXT in out_ext vddh_ext vddl_ext 0 nu_lc_tcm
CL_SCH out_sch 0 5f
CL_EXT out_ext 0 5f

* own supplies for each DUT, so each energy is its own
VDDH_SCH vddh_sch 0 {vdd}
VDDL_SCH vddl_sch 0 {vddl}
VDDH_EXT vddh_ext 0 {vdd}
VDDL_EXT vddl_ext 0 {vddl}

* IN: 0 to VDDL at 1 MHz, 1 ns edges, first rise at 10 ns. Everything is measured on the
* second cycle, from t0 (IN low for 490 ns) to t0 + period. With the extracted netlist of
* sha256 207c68675187 the third cycle gave the same figures within 0.2 %, and against this
* tmax a step of 0.5 ns moved no figure by more than 0.04 % (2 ns moved the schematic's
* energy by 0.3 %, the most of any figure).
.param period=1u tr=1n tmax=1n t0={period}
VIN in 0 PULSE(0 {vddl} 10n {tr} {tr} {period/2-tr} {period})

* charge drawn from each supply over one period; ngspice counts a source's current
* positive into its + terminal, so a supply that delivers charge integrates negative
.meas tran q_vddh_sch_c INTEG par('-i(vddh_sch)') FROM={t0} TO={t0+period}
.meas tran q_vddl_sch_c INTEG par('-i(vddl_sch)') FROM={t0} TO={t0+period}
.meas tran q_vddh_ext_c INTEG par('-i(vddh_ext)') FROM={t0} TO={t0+period}
.meas tran q_vddl_ext_c INTEG par('-i(vddl_ext)') FROM={t0} TO={t0+period}
.meas tran energy_sch_j PARAM='vdd*q_vddh_sch_c+vddl*q_vddl_sch_c'
.meas tran energy_ext_j PARAM='vdd*q_vddh_ext_c+vddl*q_vddl_ext_c'

* delays: IN at 50 % of VDDL to OUT at 50 % of VDDH (OUT = IN)
.meas tran tpd_rise_sch_s TRIG v(in) VAL={vddl/2} RISE=1 TD={t0} TARG v(out_sch) VAL={vdd/2} RISE=1 TD={t0}
.meas tran tpd_fall_sch_s TRIG v(in) VAL={vddl/2} FALL=1 TD={t0+period/2} TARG v(out_sch) VAL={vdd/2} FALL=1 TD={t0+period/2}
.meas tran tpd_rise_ext_s TRIG v(in) VAL={vddl/2} RISE=1 TD={t0} TARG v(out_ext) VAL={vdd/2} RISE=1 TD={t0}
.meas tran tpd_fall_ext_s TRIG v(in) VAL={vddl/2} FALL=1 TD={t0+period/2} TARG v(out_ext) VAL={vdd/2} FALL=1 TD={t0+period/2}
.meas tran tpd_mean_sch_s PARAM='(tpd_rise_sch_s+tpd_fall_sch_s)/2'
.meas tran tpd_mean_ext_s PARAM='(tpd_rise_ext_s+tpd_fall_ext_s)/2'

* extracted over schematic
.meas tran energy_ratio PARAM='energy_ext_j/energy_sch_j'
.meas tran delay_ratio PARAM='tpd_mean_ext_s/tpd_mean_sch_s'
* the step, for the record
.meas tran tran_max_step_s PARAM='tmax'

.option reltol=1e-4 trtol=1
.tran {tmax} {t0+period} 0 {tmax}

* quit ends the run before batch mode runs the .meas lines a second time
.control
run
let points = length(time)
echo "tran_points = $&points"
rusage time
quit
.endc

.end
