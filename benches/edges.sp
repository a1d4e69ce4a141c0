nushift edge-matching bench: each converter's rise and fall delay and slew, and their mismatch, at one corner

* signoff supplies the models, the temperature, the corner's {vdd} (VDDH) and {vddl}, and the
* converters from their extracted netlists. Ports: IN OUT VDDH VDDL VSS. Every converter of the
* library sits here on the same input, each with its own OUT and load, and its figures carry
* its name in front (nu_lc_pccm4_delay_mismatch_pct).
XTCM in out_tcm vddh vddl 0 nu_lc_tcm
XPCCM4 in out_pccm4 vddh vddl 0 nu_lc_pccm4
* load: a short wire and two x1 inputs
CL_TCM out_tcm 0 10f
CL_PCCM4 out_pccm4 0 10f

VDDH vddh 0 {vdd}
VDDL vddl 0 {vddl}

* Time-scale reference: 1 um of NMOS and of PMOS with |Vgs| = |Vds| = VDDL. Their currents
* set the period and the step at each corner (control block below).
VREFN refn 0 {vddl}
XREFN refn refn 0 0 sg13_lv_nmos w=1u l=0.13u
VREFP refp 0 {-vddl}
XREFP refp refp 0 0 sg13_lv_pmos w=1u l=0.13u

* IN: 0 to VDDL with 10 ns edges. period is replaced per corner before the transient runs.
.param tr=10n period=200u t0={period/40+period}
VIN in 0 PULSE(0 {vddl} {period/40} {tr} {tr} {period/2-tr} {period})

* Measured on the second cycle (from t0), after one full cycle from the DC point.
* delays: IN at 50% of VDDL to OUT at 50% of VDDH (OUT = IN); slews 10% to 90% of VDDH;
* mismatch in percent of the mean of the two edges, abs() so either edge may be the slower

* nu_lc_tcm
.meas tran nu_lc_tcm_tpd_rise_s TRIG v(in) VAL={vddl/2} RISE=1 TD={t0} TARG v(out_tcm) VAL={vdd/2} RISE=1 TD={t0}
.meas tran nu_lc_tcm_tpd_fall_s TRIG v(in) VAL={vddl/2} FALL=1 TD={t0+period/2} TARG v(out_tcm) VAL={vdd/2} FALL=1 TD={t0+period/2}
.meas tran nu_lc_tcm_slew_rise_s TRIG v(out_tcm) VAL={0.1*vdd} RISE=1 TD={t0} TARG v(out_tcm) VAL={0.9*vdd} RISE=1 TD={t0}
.meas tran nu_lc_tcm_slew_fall_s TRIG v(out_tcm) VAL={0.9*vdd} FALL=1 TD={t0+period/2} TARG v(out_tcm) VAL={0.1*vdd} FALL=1 TD={t0+period/2}
.meas tran nu_lc_tcm_delay_mismatch_pct PARAM='100*abs(nu_lc_tcm_tpd_rise_s-nu_lc_tcm_tpd_fall_s)/(0.5*(nu_lc_tcm_tpd_rise_s+nu_lc_tcm_tpd_fall_s))'
.meas tran nu_lc_tcm_slew_mismatch_pct PARAM='100*abs(nu_lc_tcm_slew_rise_s-nu_lc_tcm_slew_fall_s)/(0.5*(nu_lc_tcm_slew_rise_s+nu_lc_tcm_slew_fall_s))'

* nu_lc_pccm4
.meas tran nu_lc_pccm4_tpd_rise_s TRIG v(in) VAL={vddl/2} RISE=1 TD={t0} TARG v(out_pccm4) VAL={vdd/2} RISE=1 TD={t0}
.meas tran nu_lc_pccm4_tpd_fall_s TRIG v(in) VAL={vddl/2} FALL=1 TD={t0+period/2} TARG v(out_pccm4) VAL={vdd/2} FALL=1 TD={t0+period/2}
.meas tran nu_lc_pccm4_slew_rise_s TRIG v(out_pccm4) VAL={0.1*vdd} RISE=1 TD={t0} TARG v(out_pccm4) VAL={0.9*vdd} RISE=1 TD={t0}
.meas tran nu_lc_pccm4_slew_fall_s TRIG v(out_pccm4) VAL={0.9*vdd} FALL=1 TD={t0+period/2} TARG v(out_pccm4) VAL={0.1*vdd} FALL=1 TD={t0+period/2}
.meas tran nu_lc_pccm4_delay_mismatch_pct PARAM='100*abs(nu_lc_pccm4_tpd_rise_s-nu_lc_pccm4_tpd_fall_s)/(0.5*(nu_lc_pccm4_tpd_rise_s+nu_lc_pccm4_tpd_fall_s))'
.meas tran nu_lc_pccm4_slew_mismatch_pct PARAM='100*abs(nu_lc_pccm4_slew_rise_s-nu_lc_pccm4_slew_fall_s)/(0.5*(nu_lc_pccm4_slew_rise_s+nu_lc_pccm4_slew_fall_s))'

* With ngspice's default trtol (7) the step stayed at its maximum across OUT's edges (two
* points on a 3 ns edge at tt, 250 mV). trtol 1 and reltol 1e-4 let the truncation-error
* control resolve each edge, but only once chgtol and abstol sit below the cell's own charges
* (fC) and currents (pA at ss, -40 C): with their defaults (1e-14 C, 1e-12 A) OUT's 4.7 ns
* edge at ss, -40 C read as a 97 ns slew. So the maximum step only has to follow the slow core.
.option reltol=1e-4 trtol=1 chgtol=1e-18 abstol=1e-15

.control
* Expected edge: the charge 2 fC delivered by the weaker reference device (nu_lc_tcm's
* slowest delay times that current is 1.9 to 2.3 fC at the 250 mV corners), and at least two
* input edges (20 ns) at 0.5 V. Each half period holds ten expected edges, so the cell
* settles before the next edge, and the step is at most a fiftieth of an edge.
op
let iref_n = abs(i(vrefn))
let iref_p = abs(i(vrefp))
echo "iref_n_a = $&iref_n"
echo "iref_p_a = $&iref_p"
let iref = iref_n
if iref_p < iref_n
  let iref = iref_p
end
if iref <= 0
  echo "error: no current in the reference devices, so no time scale (is VDDL 0?)"
  quit 1
end
let edge = 2e-15 / iref
if edge < 20e-9
  let edge = 20e-9
end
let period = 20 * edge
let tmax = edge / 50
let tstop = period / 40 + 2 * period
set edge_s = $&edge
set tmax_s = $&tmax
set tstop_s = $&tstop
alterparam period = $&period
reset
tran $tmax_s $tstop_s 0 $tmax_s
let points = length(time)
echo "edge_expected_s = $edge_s"
echo "tran_max_step_s = $tmax_s"
echo "tran_points = $&points"
rusage time
quit
.endc

.end
