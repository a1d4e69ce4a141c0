nushift delay against the VDDL logic: each converter's delay over the FO4 stage delay of sg13g2_inv_1 on VDDL

* signoff supplies the models, the temperature, the corner's {vdd} (VDDH) and {vddl}, and the
* cells: nu_lc_tcm and nu_lc_pccm4 (IN OUT VDDH VDDL VSS) from their extracted netlists, and the
* kit's sg13g2_inv_1 (Y A VDD VSS), which it extracts from the kit's stdcell layout. With
* --schematic, or through nushift.spice, the inverter is the kit's stdcell SPICE netlist
* (libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice), included where it lies.
*
* IN is driven by a stage of the logic, not by the Liberty's fastest input slew: that slew is
* 3.7 to 75 times shorter than the stage delay of this chain, and the TCM's delay grows by about
* half of its input slew (README, "Delay against the VDDL logic").
VDDH vddh 0 {vdd}
VDDL vddl 0 {vddl}

* A load of the chain: an inverter that drives four of its own, so its input sees the Miller
* charge of a gate with a real load.
.subckt fo4_load A VDD VSS
XI y A VDD VSS sg13g2_inv_1
XO o y VDD VSS sg13g2_inv_1 m=4
.ends fo4_load

* FO4 chain XS1 to XS7 on VDDL, nodes c1 to c7, each node loaded by four inverters. The stage
* delay is taken at XS5: its input edge has passed four stages, and its loads and theirs are
* all in place.
XS1 c1 c0 vddl 0 sg13g2_inv_1
XS2 c2 c1 vddl 0 sg13g2_inv_1
XS3 c3 c2 vddl 0 sg13g2_inv_1
XS4 c4 c3 vddl 0 sg13g2_inv_1
XS5 c5 c4 vddl 0 sg13g2_inv_1
XS6 c6 c5 vddl 0 sg13g2_inv_1
XS7 c7 c6 vddl 0 sg13g2_inv_1
XL1A c1 vddl 0 fo4_load
XL1B c1 vddl 0 fo4_load
XL1C c1 vddl 0 fo4_load
XL2A c2 vddl 0 fo4_load
XL2B c2 vddl 0 fo4_load
XL2C c2 vddl 0 fo4_load
XL4A c4 vddl 0 fo4_load
XL4B c4 vddl 0 fo4_load
XL4C c4 vddl 0 fo4_load
XL5A c5 vddl 0 fo4_load
XL5B c5 vddl 0 fo4_load
XL5C c5 vddl 0 fo4_load
XL6A c6 vddl 0 fo4_load
XL6B c6 vddl 0 fo4_load
XL6C c6 vddl 0 fo4_load
XL7A c7 vddl 0 fo4_load
XL7B c7 vddl 0 fo4_load
XL7C c7 vddl 0 fo4_load
XL7D c7 vddl 0 fo4_load

* Each converter's branch leaves the chain at c3, which drives XS4, one load and the two
* branches' copies of XS4 (XT4, XP4). The fifth stage of a branch drives its converter's IN
* with three loads beside the converter, so IN carries the edge that such a stage makes.
XL3A c3 vddl 0 fo4_load

XT4 t4 c3 vddl 0 sg13g2_inv_1
XLT4A t4 vddl 0 fo4_load
XLT4B t4 vddl 0 fo4_load
XLT4C t4 vddl 0 fo4_load
XT5 in_tcm t4 vddl 0 sg13g2_inv_1
XLT5A in_tcm vddl 0 fo4_load
XLT5B in_tcm vddl 0 fo4_load
XLT5C in_tcm vddl 0 fo4_load
XTCM in_tcm out_tcm vddh vddl 0 nu_lc_tcm
CTCM out_tcm 0 10f

XP4 p4 c3 vddl 0 sg13g2_inv_1
XLP4A p4 vddl 0 fo4_load
XLP4B p4 vddl 0 fo4_load
XLP4C p4 vddl 0 fo4_load
XP5 in_pccm4 p4 vddl 0 sg13g2_inv_1
XLP5A in_pccm4 vddl 0 fo4_load
XLP5B in_pccm4 vddl 0 fo4_load
XLP5C in_pccm4 vddl 0 fo4_load
XPCCM4 in_pccm4 out_pccm4 vddh vddl 0 nu_lc_pccm4
CPCCM4 out_pccm4 0 10f

* time-scale reference, as in benches/edges.sp
VREFN refn 0 {vddl}
XREFN refn refn 0 0 sg13_lv_nmos w=1u l=0.13u
VREFP refp 0 {-vddl}
XREFP refp refp 0 0 sg13_lv_pmos w=1u l=0.13u

* The chain starts from a ramp of about one stage delay. edge and period are replaced per
* corner before the transient runs.
.param edge=1u period=100u t0={period/40+period}
VIN c0 0 PULSE(0 {vddl} {period/40} {edge} {edge} {period/2-edge} {period})

* Measured on the second cycle (from t0). In its first half c0 rises, so c4 and t4 rise, and
* c5, both converters' IN and both OUTs fall.
* chain stage XS5, 50 % to 50 % of VDDL
.meas tran fo4_fall_s TRIG v(c4) VAL={vddl/2} RISE=1 TD={t0} TARG v(c5) VAL={vddl/2} FALL=1 TD={t0}
.meas tran fo4_rise_s TRIG v(c4) VAL={vddl/2} FALL=1 TD={t0+period/2} TARG v(c5) VAL={vddl/2} RISE=1 TD={t0+period/2}
.meas tran fo4_s PARAM='0.5*(fo4_rise_s+fo4_fall_s)'

* converters, IN at 50 % of VDDL to OUT at 50 % of VDDH (OUT = IN)
.meas tran nu_lc_tcm_fall_s TRIG v(in_tcm) VAL={vddl/2} FALL=1 TD={t0} TARG v(out_tcm) VAL={vdd/2} FALL=1 TD={t0}
.meas tran nu_lc_tcm_rise_s TRIG v(in_tcm) VAL={vddl/2} RISE=1 TD={t0+period/2} TARG v(out_tcm) VAL={vdd/2} RISE=1 TD={t0+period/2}
.meas tran nu_lc_pccm4_fall_s TRIG v(in_pccm4) VAL={vddl/2} FALL=1 TD={t0} TARG v(out_pccm4) VAL={vdd/2} FALL=1 TD={t0}
.meas tran nu_lc_pccm4_rise_s TRIG v(in_pccm4) VAL={vddl/2} RISE=1 TD={t0+period/2} TARG v(out_pccm4) VAL={vdd/2} RISE=1 TD={t0+period/2}
.meas tran nu_lc_tcm_delay_over_fo4 PARAM='0.5*(nu_lc_tcm_rise_s+nu_lc_tcm_fall_s)/fo4_s'
.meas tran nu_lc_pccm4_delay_over_fo4 PARAM='0.5*(nu_lc_pccm4_rise_s+nu_lc_pccm4_fall_s)/fo4_s'

* What the logic's edge is like, for comparison with the Liberty's slew axis, and how much the
* converter slows the stage that drives it: the 10-90 % slew of c4 (XS5's input) and of each IN,
* and each driving stage's mean delay.
.meas tran fo4_slew_rise_s TRIG v(c4) VAL={0.1*vddl} RISE=1 TD={t0} TARG v(c4) VAL={0.9*vddl} RISE=1 TD={t0}
.meas tran fo4_slew_fall_s TRIG v(c4) VAL={0.9*vddl} FALL=1 TD={t0+period/2} TARG v(c4) VAL={0.1*vddl} FALL=1 TD={t0+period/2}
.meas tran nu_lc_tcm_in_slew_fall_s TRIG v(in_tcm) VAL={0.9*vddl} FALL=1 TD={t0} TARG v(in_tcm) VAL={0.1*vddl} FALL=1 TD={t0}
.meas tran nu_lc_tcm_in_slew_rise_s TRIG v(in_tcm) VAL={0.1*vddl} RISE=1 TD={t0+period/2} TARG v(in_tcm) VAL={0.9*vddl} RISE=1 TD={t0+period/2}
.meas tran nu_lc_pccm4_in_slew_fall_s TRIG v(in_pccm4) VAL={0.9*vddl} FALL=1 TD={t0} TARG v(in_pccm4) VAL={0.1*vddl} FALL=1 TD={t0}
.meas tran nu_lc_pccm4_in_slew_rise_s TRIG v(in_pccm4) VAL={0.1*vddl} RISE=1 TD={t0+period/2} TARG v(in_pccm4) VAL={0.9*vddl} RISE=1 TD={t0+period/2}
.meas tran nu_lc_tcm_driver_fall_s TRIG v(t4) VAL={vddl/2} RISE=1 TD={t0} TARG v(in_tcm) VAL={vddl/2} FALL=1 TD={t0}
.meas tran nu_lc_tcm_driver_rise_s TRIG v(t4) VAL={vddl/2} FALL=1 TD={t0+period/2} TARG v(in_tcm) VAL={vddl/2} RISE=1 TD={t0+period/2}
.meas tran nu_lc_pccm4_driver_fall_s TRIG v(p4) VAL={vddl/2} RISE=1 TD={t0} TARG v(in_pccm4) VAL={vddl/2} FALL=1 TD={t0}
.meas tran nu_lc_pccm4_driver_rise_s TRIG v(p4) VAL={vddl/2} FALL=1 TD={t0+period/2} TARG v(in_pccm4) VAL={vddl/2} RISE=1 TD={t0+period/2}
.meas tran nu_lc_tcm_driver_over_fo4 PARAM='0.5*(nu_lc_tcm_driver_rise_s+nu_lc_tcm_driver_fall_s)/fo4_s'
.meas tran nu_lc_pccm4_driver_over_fo4 PARAM='0.5*(nu_lc_pccm4_driver_rise_s+nu_lc_pccm4_driver_fall_s)/fo4_s'

* tolerances of benches/edges.sp, whose comment gives the reason
.option reltol=1e-4 trtol=1 chgtol=1e-18 abstol=1e-15

.control
* Expected stage delay: 4 fC over the weaker reference device's current. An FO4 stage of
* sg13g2_inv_1 moves 3.8 to 5.0 fC in its delay at the 250 mV corners (delay times that
* current), and at 0.5 V its delay is about two expected ones. A half period holds 50 of them,
* enough for the five stages to a converter's IN, a converter several stages slower than one,
* and its settling. The step is at most a tenth of one.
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
let edge = 4e-15 / iref
let period = 100 * edge
let tmax = edge / 10
let tstop = period / 40 + 2 * period
set edge_s = $&edge
set tmax_s = $&tmax
set tstop_s = $&tstop
echo "edge_expected_s = $edge_s"
echo "tran_max_step_s = $tmax_s"
alterparam edge = $&edge
alterparam period = $&period
reset
tran $tmax_s $tstop_s 0 $tmax_s
let points = length(time)
echo "tran_points = $&points"
rusage time
quit
.endc

.end
