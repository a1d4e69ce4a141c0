nu_lc_tcm conversion bench: slow pulse on IN (0 to VDDL), rise/fall delay, slews, OUT swing per half period

* Corner block. benches/tcm_sweep.py rewrites these four lines per run (in a copy under /tmp);
* as written the deck is tt, 25 C, VDDH 1.20 V, VDDL 0.25 V. The period and the maximum time
* step scale with the corner: at 250 mV an ss, -40 C device carries about 1/280 of its tt,
* 25 C current; the step is about 1/10 of OUT's 10-90 slew (a 20 ns step at tt rounds delays
* of 100 ns to the step).
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vddh_v=1.20 vddl_v=0.25
.param period_s=4u tmax_s=0.2n

* DUT. Ports: IN OUT VDDH VDDL VSS
.include ../cells/nu_lc_tcm/nu_lc_tcm.spice
XDUT in out vddh vddl 0 nu_lc_tcm
* load: about a short wire and two x1 inputs
CL out 0 10f

* Sources. IN is a slow pulse, 10 ns edges, first rise at period/40. Cycle 1 starts from the
* DC point; everything is measured on cycle 2 (from t0), after one full cycle. The period is
* chosen per corner so that each half period is several times the slowest edge expected.
VDDH vddh 0 {vddh_v}
VDDL vddl 0 {vddl_v}
.param tr_s=10n thalf={period_s/2} t0={period_s/40+period_s}
VIN in 0 PULSE(0 {vddl_v} {period_s/40} {tr_s} {tr_s} {thalf-tr_s} {period_s})

.tran {tmax_s} {t0+period_s} 0 {tmax_s}

* delays: IN at 50% of VDDL to OUT at 50% of VDDH, rising edge (OUT = IN) and falling edge
.meas tran tpd_rise TRIG v(in) VAL={vddl_v/2} RISE=1 TD=t0 TARG v(out) VAL={vddh_v/2} RISE=1 TD=t0
.meas tran tpd_fall TRIG v(in) VAL={vddl_v/2} FALL=1 TD={t0+thalf} TARG v(out) VAL={vddh_v/2} FALL=1 TD={t0+thalf}
* output slews, 10% to 90% of VDDH
.meas tran slew_rise TRIG v(out) VAL={0.1*vddh_v} RISE=1 TD=t0 TARG v(out) VAL={0.9*vddh_v} RISE=1 TD=t0
.meas tran slew_fall TRIG v(out) VAL={0.9*vddh_v} FALL=1 TD={t0+thalf} TARG v(out) VAL={0.1*vddh_v} FALL=1 TD={t0+thalf}
* OUT's least and greatest value in each half period (these never fail)
.meas tran out_min_hi MIN v(out) FROM=t0 TO={t0+thalf}
.meas tran out_max_hi MAX v(out) FROM=t0 TO={t0+thalf}
.meas tran out_min_lo MIN v(out) FROM={t0+thalf} TO={t0+2*thalf}
.meas tran out_max_lo MAX v(out) FROM={t0+thalf} TO={t0+2*thalf}

.control
* one thread per run; the .meas figures print themselves as name = value (seconds, volts),
* and a delay or slew that did not happen prints as failed
set num_threads=1
run
.endc

.end
