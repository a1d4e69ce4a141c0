nushift energy bench: each converter's charge from VDDH and VDDL per cycle at 1 MHz, and OUT's swing in each half period

* signoff supplies the models, the temperature, {vdd} (VDDH) and {vddl}, and the converters.
* Ports: IN OUT VDDH VDDL VSS. Every converter sits on the same input with its own supplies,
* so that each charge is its own, and its figures carry its name in front.
XTCM in out_tcm vddh_tcm vddl_tcm 0 nu_lc_tcm
XPCCM4 in out_pccm4 vddh_pccm4 vddl_pccm4 0 nu_lc_pccm4
* the parasitics bench's load
CL_TCM out_tcm 0 5f
CL_PCCM4 out_pccm4 0 5f

VDDH_TCM vddh_tcm 0 {vdd}
VDDL_TCM vddl_tcm 0 {vddl}
VDDH_PCCM4 vddh_pccm4 0 {vdd}
VDDL_PCCM4 vddl_pccm4 0 {vddl}

* IN: 0 to VDDL at 1 MHz with 1 ns edges. Each period begins with IN's rising edge at td, and
* its falling edge begins exactly half a period later, so the first half holds IN high and the
* second IN low. The second period, from t0, is measured.
*
* The maximum step is 1 ns. Against 0.1 ns at tt, 25 C, 250 mV no figure moved by more than
* 0.11 % (the VDDL charge, the smallest), where 2 ns moved that charge by 2.5 %. At ss, 125 C,
* 250 mV the same charge moved by 0.34 % at 1 ns and 1.1 % at 1.5 ns. At ss, -40 C, 250 mV OUT
* does not switch, and its 0.06 fJ move by 1.4 %. Measuring the third period instead moved no
* figure of a switching corner by more than 0.4 %. From
* `python benches/tcm_energy_step.py --all --steps 1n 1.5n 2n --third` on the extracted
* netlist of sha256 04f866d88383.
.param period=1u tr=1n td=10n t0={td+period} tmax=1n
VIN in 0 PULSE(0 {vddl} {td} {tr} {tr} {period/2-tr} {period})
* ngspice measures a window that the transient never reached up to its last point, without
* failing. The control block reads the window's end from this node and stops a short run.
VWINDOW window_end 0 {t0+period}

* charge from each supply over the period, OUT's extremes in each half period, and the swing
* in percent of VDDH, so that both swing rows are minimums. OUT must rise above 90 % and fall
* below 10 % in each half, so a cell that sticks, or swings only part of the way in either
* half, fails. ngspice counts a source's current positive into its + terminal, so a supply
* that delivers charge integrates negative.

* nu_lc_tcm
.meas tran nu_lc_tcm_q_vddh_c INTEG par('-i(vddh_tcm)') FROM={t0} TO={t0+period}
.meas tran nu_lc_tcm_q_vddl_c INTEG par('-i(vddl_tcm)') FROM={t0} TO={t0+period}
.meas tran nu_lc_tcm_q_vddh_fc PARAM='1e15*nu_lc_tcm_q_vddh_c'
.meas tran nu_lc_tcm_q_vddl_fc PARAM='1e15*nu_lc_tcm_q_vddl_c'
.meas tran nu_lc_tcm_energy_per_cycle_fj PARAM='1e15*(vdd*nu_lc_tcm_q_vddh_c+vddl*nu_lc_tcm_q_vddl_c)'
.meas tran nu_lc_tcm_out_max_in_high_v MAX v(out_tcm) FROM={t0} TO={t0+period/2}
.meas tran nu_lc_tcm_out_min_in_high_v MIN v(out_tcm) FROM={t0} TO={t0+period/2}
.meas tran nu_lc_tcm_out_max_in_low_v MAX v(out_tcm) FROM={t0+period/2} TO={t0+period}
.meas tran nu_lc_tcm_out_min_in_low_v MIN v(out_tcm) FROM={t0+period/2} TO={t0+period}
.meas tran nu_lc_tcm_swing_high_pct PARAM='100*min(nu_lc_tcm_out_max_in_high_v,nu_lc_tcm_out_max_in_low_v)/vdd'
.meas tran nu_lc_tcm_swing_low_pct PARAM='100-100*max(nu_lc_tcm_out_min_in_high_v,nu_lc_tcm_out_min_in_low_v)/vdd'

* nu_lc_pccm4
.meas tran nu_lc_pccm4_q_vddh_c INTEG par('-i(vddh_pccm4)') FROM={t0} TO={t0+period}
.meas tran nu_lc_pccm4_q_vddl_c INTEG par('-i(vddl_pccm4)') FROM={t0} TO={t0+period}
.meas tran nu_lc_pccm4_q_vddh_fc PARAM='1e15*nu_lc_pccm4_q_vddh_c'
.meas tran nu_lc_pccm4_q_vddl_fc PARAM='1e15*nu_lc_pccm4_q_vddl_c'
.meas tran nu_lc_pccm4_energy_per_cycle_fj PARAM='1e15*(vdd*nu_lc_pccm4_q_vddh_c+vddl*nu_lc_pccm4_q_vddl_c)'
.meas tran nu_lc_pccm4_out_max_in_high_v MAX v(out_pccm4) FROM={t0} TO={t0+period/2}
.meas tran nu_lc_pccm4_out_min_in_high_v MIN v(out_pccm4) FROM={t0} TO={t0+period/2}
.meas tran nu_lc_pccm4_out_max_in_low_v MAX v(out_pccm4) FROM={t0+period/2} TO={t0+period}
.meas tran nu_lc_pccm4_out_min_in_low_v MIN v(out_pccm4) FROM={t0+period/2} TO={t0+period}
.meas tran nu_lc_pccm4_swing_high_pct PARAM='100*min(nu_lc_pccm4_out_max_in_high_v,nu_lc_pccm4_out_max_in_low_v)/vdd'
.meas tran nu_lc_pccm4_swing_low_pct PARAM='100-100*max(nu_lc_pccm4_out_min_in_high_v,nu_lc_pccm4_out_min_in_low_v)/vdd'

* the study's comparison: the PCCM4's energy per cycle over the TCM's, in the same run
.meas tran energy_ratio_pccm4_tcm PARAM='nu_lc_pccm4_energy_per_cycle_fj/nu_lc_tcm_energy_per_cycle_fj'
.meas tran tran_max_step_s PARAM='tmax'

* The edge bench's tolerances. The cell's charges are a few fC and its currents pA at ss,
* -40 C, far below ngspice's default chgtol and abstol.
.option reltol=1e-4 trtol=1 chgtol=1e-18 abstol=1e-15
.tran {tmax} {t0+period} 0 {tmax}

* quit ends the run before batch mode runs the .meas lines a second time
.control
run
* ngspice carries on after a failed or aborted transient, so the run ends here with an error
let points = 0
let points = length(time)
if points = 0
  echo "error: the transient did not run"
  quit 1
end
let last = time[points - 1]
let period_end = v(window_end)[0]
if last < period_end * (1 - 1e-6)
  echo "error: the transient ended at $&last s, before the measured period ends at $&period_end s"
  quit 1
end
echo "tran_points = $&points"
rusage time
quit
.endc

.end
