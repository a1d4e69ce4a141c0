nushift edge-matching bench: OUT's rise and fall delay and slew, and their mismatch, at one corner

* signoff supplies the models, the temperature and the corner's {vdd} (VDDH) and {vddl}; the
* cell nu_lc_tcm comes from its extracted netlist. Ports: IN OUT VDDH VDDL VSS.
XDUT in out vddh vddl 0 nu_lc_tcm
* load: a short wire and two x1 inputs
CL out 0 10f

VDDH vddh 0 {vdd}
VDDL vddl 0 {vddl}
* IN: 0 to VDDL with 10 ns edges. The half period, 100 us, is three times the slowest edge
* of the first sizing (33 us at ss, -40 C, 250 mV), so each edge completes before the next.
.param tr=10n period=200u t0={period/40+period}
VIN in 0 PULSE(0 {vddl} {period/40} {tr} {tr} {period/2-tr} {period})

* No maximum step: ngspice's truncation-error control shortens the step on each edge, and a
* fixed step small enough for 0.5 V edges (ns) would cost a million points at 250 mV.
.tran 1n {t0+period}

* Measured on the second cycle (from t0), after one full cycle from the DC point.
* delays: IN at 50% of VDDL to OUT at 50% of VDDH (OUT = IN)
.meas tran tpd_rise_s TRIG v(in) VAL={vddl/2} RISE=1 TD={t0} TARG v(out) VAL={vdd/2} RISE=1 TD={t0}
.meas tran tpd_fall_s TRIG v(in) VAL={vddl/2} FALL=1 TD={t0+period/2} TARG v(out) VAL={vdd/2} FALL=1 TD={t0+period/2}
* output slews, 10% to 90% of VDDH
.meas tran slew_rise_s TRIG v(out) VAL={0.1*vdd} RISE=1 TD={t0} TARG v(out) VAL={0.9*vdd} RISE=1 TD={t0}
.meas tran slew_fall_s TRIG v(out) VAL={0.9*vdd} FALL=1 TD={t0+period/2} TARG v(out) VAL={0.1*vdd} FALL=1 TD={t0+period/2}
* mismatch, in percent of the mean of the two edges; abs() so either edge may be the slower
.meas tran delay_mismatch_pct PARAM='100*abs(tpd_rise_s-tpd_fall_s)/(0.5*(tpd_rise_s+tpd_fall_s))'
.meas tran slew_mismatch_pct PARAM='100*abs(slew_rise_s-slew_fall_s)/(0.5*(slew_rise_s+slew_fall_s))'

.end
