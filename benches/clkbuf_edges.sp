nushift clock-buffer bench: nu_clkbuf_x8 beside sg13g2_buf_8, edges and duty cycle through a chain of four, energy, leakage and input capacitance

* signoff supplies the models, the temperature, {vdd} (VDDH), {vddl} and the cells:
* nu_clkbuf_x8 (IN OUT VDDH VDDL VSS) from its extracted netlist, and the kit's sg13g2_buf_2 and
* sg13g2_buf_8 (X A VDD VSS), which it extracts from the kit's stdcell layout. Through
* nushift.spice the kit cells are the stdcell SPICE netlist, included where it lies.
VDDH vddh 0 {vdd}
VDDL vddl 0 {vddl}

* clock: 0 to VDDH with 50 ps edges, high for exactly half the period at 50 %. With held=1 it
* stays at VDDH, for the operating point with every IN high (control block).
* An edge must reach the fourth OUT within the 1 ns half period: 0.68 ns at ss and 100 fF,
* 0.87 ns with the fault clkbuf_x8_pmos_halved. Falls are measured from t1, half a period after
* t0, so that a slower chain fails its fall measures instead of taking the first cycle's fall
* and printing a negative delay, which a max row would pass.
.param period=2n tr=50p td=100p t0={td+period} t1={t0+period/2} held=0
VCLK clk 0 PULSE({held*vdd} {vdd} {td} {tr} {tr} {period/2-tr} {period})
* ngspice measures a window that the transient never reached up to its last point, without
* failing. The control block reads the window's end from this node and stops a short run.
VWINDOW window_end 0 {t0+period}

* chains of four, 100 fF on every OUT beside the next IN
XN1 clk n1 vddh vddl 0 nu_clkbuf_x8
XN2 n1 n2 vddh vddl 0 nu_clkbuf_x8
XN3 n2 n3 vddh vddl 0 nu_clkbuf_x8
XN4 n3 n4 vddh vddl 0 nu_clkbuf_x8
CN1 n1 0 100f
CN2 n2 0 100f
CN3 n3 0 100f
CN4 n4 0 100f

XK1 k1 clk vddh 0 sg13g2_buf_8
XK2 k2 k1 vddh 0 sg13g2_buf_8
XK3 k3 k2 vddh 0 sg13g2_buf_8
XK4 k4 k3 vddh 0 sg13g2_buf_8
CK1 k1 0 100f
CK2 k2 0 100f
CK3 k3 0 100f
CK4 k4 0 100f

* anchor: sg13g2_buf_2 on the clock drives the cell, 100 fF on its OUT. Each cell has
* supplies of its own, for its energy and its leakage.
XAD_N an_in clk vddh 0 sg13g2_buf_2
XA_N an_in an_out vddh_an vddl_an 0 nu_clkbuf_x8
CA_N an_out 0 100f
VDDH_AN vddh_an 0 {vdd}
VDDL_AN vddl_an 0 {vddl}

XAD_K ak_in clk vddh 0 sg13g2_buf_2
XA_K ak_out ak_in vddh_ak 0 sg13g2_buf_8
CA_K ak_out 0 100f
VDDH_AK vddh_ak 0 {vdd}

* input capacitance: the clock through a 0 V source into IN, 100 fF on OUT
VCAP_N clk cap_n_in 0
XCAP_N cap_n_in cap_n_out vddh vddl 0 nu_clkbuf_x8
CCAP_N cap_n_out 0 100f
VCAP_K clk cap_k_in 0
XCAP_K cap_k_out cap_k_in vddh 0 sg13g2_buf_8
CCAP_K cap_k_out 0 100f

* Measured on the second cycle, rises from t0, where the clock starts to rise, and falls from
* t1. Delays from IN at 50 % to OUT at 50 % of VDDH, slews 10-90 %, mismatch over the mean of
* the two edges.

* nu_clkbuf_x8, third buffer of the chain (n2 -> n3)
.meas tran nu_clkbuf_x8_tpd_rise_s TRIG v(n2) VAL={vdd/2} RISE=1 TD={t0} TARG v(n3) VAL={vdd/2} RISE=1 TD={t0}
.meas tran nu_clkbuf_x8_tpd_fall_s TRIG v(n2) VAL={vdd/2} FALL=1 TD={t1} TARG v(n3) VAL={vdd/2} FALL=1 TD={t1}
.meas tran nu_clkbuf_x8_slew_rise_s TRIG v(n3) VAL={0.1*vdd} RISE=1 TD={t0} TARG v(n3) VAL={0.9*vdd} RISE=1 TD={t0}
.meas tran nu_clkbuf_x8_slew_fall_s TRIG v(n3) VAL={0.9*vdd} FALL=1 TD={t1} TARG v(n3) VAL={0.1*vdd} FALL=1 TD={t1}
.meas tran nu_clkbuf_x8_delay_mismatch_pct PARAM='100*abs(nu_clkbuf_x8_tpd_rise_s-nu_clkbuf_x8_tpd_fall_s)/(0.5*(nu_clkbuf_x8_tpd_rise_s+nu_clkbuf_x8_tpd_fall_s))'
.meas tran nu_clkbuf_x8_slew_mismatch_pct PARAM='100*abs(nu_clkbuf_x8_slew_rise_s-nu_clkbuf_x8_slew_fall_s)/(0.5*(nu_clkbuf_x8_slew_rise_s+nu_clkbuf_x8_slew_fall_s))'
* the edge the ring's own buffer puts on IN
.meas tran nu_clkbuf_x8_in_slew_rise_s TRIG v(n2) VAL={0.1*vdd} RISE=1 TD={t0} TARG v(n2) VAL={0.9*vdd} RISE=1 TD={t0}
.meas tran nu_clkbuf_x8_in_slew_fall_s TRIG v(n2) VAL={0.9*vdd} FALL=1 TD={t1} TARG v(n2) VAL={0.1*vdd} FALL=1 TD={t1}

* duty cycle: high time at the clock and at the fourth OUT, both at 50 % of VDDH
.meas tran clk_high_s TRIG v(clk) VAL={vdd/2} RISE=1 TD={t0} TARG v(clk) VAL={vdd/2} FALL=1 TD={t1}
.meas tran nu_clkbuf_x8_chain4_high_s TRIG v(n4) VAL={vdd/2} RISE=1 TD={t0} TARG v(n4) VAL={vdd/2} FALL=1 TD={t1}
.meas tran nu_clkbuf_x8_dcd_chain4_ps PARAM='1e12*abs(nu_clkbuf_x8_chain4_high_s-clk_high_s)'
.meas tran nu_clkbuf_x8_dcd_chain4_pct PARAM='100*abs(nu_clkbuf_x8_chain4_high_s-clk_high_s)/period'

* sg13g2_buf_8, the same (k2 -> k3)
.meas tran sg13g2_buf_8_tpd_rise_s TRIG v(k2) VAL={vdd/2} RISE=1 TD={t0} TARG v(k3) VAL={vdd/2} RISE=1 TD={t0}
.meas tran sg13g2_buf_8_tpd_fall_s TRIG v(k2) VAL={vdd/2} FALL=1 TD={t1} TARG v(k3) VAL={vdd/2} FALL=1 TD={t1}
.meas tran sg13g2_buf_8_slew_rise_s TRIG v(k3) VAL={0.1*vdd} RISE=1 TD={t0} TARG v(k3) VAL={0.9*vdd} RISE=1 TD={t0}
.meas tran sg13g2_buf_8_slew_fall_s TRIG v(k3) VAL={0.9*vdd} FALL=1 TD={t1} TARG v(k3) VAL={0.1*vdd} FALL=1 TD={t1}
.meas tran sg13g2_buf_8_delay_mismatch_pct PARAM='100*abs(sg13g2_buf_8_tpd_rise_s-sg13g2_buf_8_tpd_fall_s)/(0.5*(sg13g2_buf_8_tpd_rise_s+sg13g2_buf_8_tpd_fall_s))'
.meas tran sg13g2_buf_8_slew_mismatch_pct PARAM='100*abs(sg13g2_buf_8_slew_rise_s-sg13g2_buf_8_slew_fall_s)/(0.5*(sg13g2_buf_8_slew_rise_s+sg13g2_buf_8_slew_fall_s))'
.meas tran sg13g2_buf_8_in_slew_rise_s TRIG v(k2) VAL={0.1*vdd} RISE=1 TD={t0} TARG v(k2) VAL={0.9*vdd} RISE=1 TD={t0}
.meas tran sg13g2_buf_8_in_slew_fall_s TRIG v(k2) VAL={0.9*vdd} FALL=1 TD={t1} TARG v(k2) VAL={0.1*vdd} FALL=1 TD={t1}
.meas tran sg13g2_buf_8_chain4_high_s TRIG v(k4) VAL={vdd/2} RISE=1 TD={t0} TARG v(k4) VAL={vdd/2} FALL=1 TD={t1}
.meas tran sg13g2_buf_8_dcd_chain4_ps PARAM='1e12*abs(sg13g2_buf_8_chain4_high_s-clk_high_s)'
.meas tran sg13g2_buf_8_dcd_chain4_pct PARAM='100*abs(sg13g2_buf_8_chain4_high_s-clk_high_s)/period'

* ours over the kit's, same run
.meas tran nu_clkbuf_x8_delay_mismatch_over_kit PARAM='nu_clkbuf_x8_delay_mismatch_pct/sg13g2_buf_8_delay_mismatch_pct'
.meas tran nu_clkbuf_x8_slew_mismatch_over_kit PARAM='nu_clkbuf_x8_slew_mismatch_pct/sg13g2_buf_8_slew_mismatch_pct'

* Anchor cells, IN (sg13g2_buf_2's X) to OUT. Energy per transition: VDDH times the charge
* from the cell's own VDDH over one full cycle, less the load's C VDDH^2, over two edges.
* ngspice counts a source's current positive into its + terminal, so a supply that delivers
* charge integrates negative.

* nu_clkbuf_x8
.meas tran anchor_nu_clkbuf_x8_tpd_rise_s TRIG v(an_in) VAL={vdd/2} RISE=1 TD={t0} TARG v(an_out) VAL={vdd/2} RISE=1 TD={t0}
.meas tran anchor_nu_clkbuf_x8_tpd_fall_s TRIG v(an_in) VAL={vdd/2} FALL=1 TD={t1} TARG v(an_out) VAL={vdd/2} FALL=1 TD={t1}
.meas tran anchor_nu_clkbuf_x8_slew_rise_s TRIG v(an_out) VAL={0.1*vdd} RISE=1 TD={t0} TARG v(an_out) VAL={0.9*vdd} RISE=1 TD={t0}
.meas tran anchor_nu_clkbuf_x8_slew_fall_s TRIG v(an_out) VAL={0.9*vdd} FALL=1 TD={t1} TARG v(an_out) VAL={0.1*vdd} FALL=1 TD={t1}
.meas tran anchor_nu_clkbuf_x8_delay_mismatch_pct PARAM='100*abs(anchor_nu_clkbuf_x8_tpd_rise_s-anchor_nu_clkbuf_x8_tpd_fall_s)/(0.5*(anchor_nu_clkbuf_x8_tpd_rise_s+anchor_nu_clkbuf_x8_tpd_fall_s))'
.meas tran anchor_nu_clkbuf_x8_slew_mismatch_pct PARAM='100*abs(anchor_nu_clkbuf_x8_slew_rise_s-anchor_nu_clkbuf_x8_slew_fall_s)/(0.5*(anchor_nu_clkbuf_x8_slew_rise_s+anchor_nu_clkbuf_x8_slew_fall_s))'
.meas tran anchor_nu_clkbuf_x8_i_vddh_integral_c INTEG i(vddh_an) FROM={t0} TO={t0+period}
.meas tran anchor_nu_clkbuf_x8_energy_per_transition_fj PARAM='1e15*(-vdd*anchor_nu_clkbuf_x8_i_vddh_integral_c-100f*vdd*vdd)/2'

* sg13g2_buf_8
.meas tran anchor_sg13g2_buf_8_tpd_rise_s TRIG v(ak_in) VAL={vdd/2} RISE=1 TD={t0} TARG v(ak_out) VAL={vdd/2} RISE=1 TD={t0}
.meas tran anchor_sg13g2_buf_8_tpd_fall_s TRIG v(ak_in) VAL={vdd/2} FALL=1 TD={t1} TARG v(ak_out) VAL={vdd/2} FALL=1 TD={t1}
.meas tran anchor_sg13g2_buf_8_slew_rise_s TRIG v(ak_out) VAL={0.1*vdd} RISE=1 TD={t0} TARG v(ak_out) VAL={0.9*vdd} RISE=1 TD={t0}
.meas tran anchor_sg13g2_buf_8_slew_fall_s TRIG v(ak_out) VAL={0.9*vdd} FALL=1 TD={t1} TARG v(ak_out) VAL={0.1*vdd} FALL=1 TD={t1}
.meas tran anchor_sg13g2_buf_8_delay_mismatch_pct PARAM='100*abs(anchor_sg13g2_buf_8_tpd_rise_s-anchor_sg13g2_buf_8_tpd_fall_s)/(0.5*(anchor_sg13g2_buf_8_tpd_rise_s+anchor_sg13g2_buf_8_tpd_fall_s))'
.meas tran anchor_sg13g2_buf_8_slew_mismatch_pct PARAM='100*abs(anchor_sg13g2_buf_8_slew_rise_s-anchor_sg13g2_buf_8_slew_fall_s)/(0.5*(anchor_sg13g2_buf_8_slew_rise_s+anchor_sg13g2_buf_8_slew_fall_s))'
.meas tran anchor_sg13g2_buf_8_i_vddh_integral_c INTEG i(vddh_ak) FROM={t0} TO={t0+period}
.meas tran anchor_sg13g2_buf_8_energy_per_transition_fj PARAM='1e15*(-vdd*anchor_sg13g2_buf_8_i_vddh_integral_c-100f*vdd*vdd)/2'

* input capacitance: charge into IN over its rising edge and the half period after it
.meas tran nu_clkbuf_x8_q_in_c INTEG i(vcap_n) FROM={t0} TO={t0+period/2}
.meas tran nu_clkbuf_x8_input_cap_ff PARAM='1e15*nu_clkbuf_x8_q_in_c/vdd'
.meas tran sg13g2_buf_8_q_in_c INTEG i(vcap_k) FROM={t0} TO={t0+period/2}
.meas tran sg13g2_buf_8_input_cap_ff PARAM='1e15*sg13g2_buf_8_q_in_c/vdd'

* The edge bench's tolerances, but for abstol. At its 1e-15 A the transient stopped at the
* clock's first corner at ss, -40 C (timestep too small, on the branch current of a supply or
* of VCAP_K), with or without 1 ohm behind VCLK. Every current here is pA at rest and up to mA
* on an edge, and the leakage read the same to six digits at 1e-12 and 1e-15 there.
.option reltol=1e-4 trtol=1 chgtol=1e-18 abstol=1e-12
* at most 1 ps a step, so 50 points on a 50 ps edge
.param tmax=1p
.tran {tmax} {t0+period} 0 {tmax}

* quit ends the run before batch mode runs the .meas lines a second time
.control
* leakage of the anchor cells from their own supplies, in nW: every IN low at the clock's
* initial level, then every IN high with held=1
op
* ngspice carries on after a failed operating point, so the run ends here with an error
let solved = 0
let solved = length(v(an_out))
if solved = 0
  echo "error: no operating point with IN low"
  quit 1
end
let vdd_v = v(vddh)
let vddl_v = v(vddl)
let p = -1e9 * (vdd_v * i(vddh_an) + vddl_v * i(vddl_an))
echo "nu_clkbuf_x8_leakage_in_low_nw = $&p"
let p = -1e9 * vdd_v * i(vddh_ak)
echo "sg13g2_buf_8_leakage_in_low_nw = $&p"
let out_n = v(an_out)
let out_k = v(ak_out)
echo "nu_clkbuf_x8_out_in_low_v = $&out_n"
echo "sg13g2_buf_8_out_in_low_v = $&out_k"

alterparam held = 1
reset
op
let solved = 0
let solved = length(v(an_out))
if solved = 0
  echo "error: no operating point with IN high"
  quit 1
end
let vdd_v = v(vddh)
let vddl_v = v(vddl)
let p = -1e9 * (vdd_v * i(vddh_an) + vddl_v * i(vddl_an))
echo "nu_clkbuf_x8_leakage_in_high_nw = $&p"
let p = -1e9 * vdd_v * i(vddh_ak)
echo "sg13g2_buf_8_leakage_in_high_nw = $&p"
let out_n = v(an_out)
let out_k = v(ak_out)
echo "nu_clkbuf_x8_out_in_high_v = $&out_n"
echo "sg13g2_buf_8_out_in_high_v = $&out_k"

alterparam held = 0
reset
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
