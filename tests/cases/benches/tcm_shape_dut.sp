* case: a stand-in for nu_lc_tcm whose OUT follows a set shape in time and ignores IN, for
* the swing figures of benches/tcm_energy.sp. It reads the bench's own td and period, so each
* period starts with IN's rising edge. s0 to s5 are OUT in parts of VDDH at 0, 25, 250, 500,
* 525 and 750 ns into each period, joined by straight lines. OUT's greatest value in the
* IN-high half is then the largest of s0 to s3, in the IN-low half the largest of s3 to s5 and
* s0, and likewise for the least.
.subckt nu_lc_tcm IN OUT VDDH VDDL VSS s0=0 s1=0 s2=1 s3=1 s4=1 s5=0
VOUT OUT VSS PWL(0 {s0*vdd}
+ {td} {s0*vdd} {td+25e-9} {s1*vdd} {td+250e-9} {s2*vdd}
+ {td+500e-9} {s3*vdd} {td+525e-9} {s4*vdd} {td+750e-9} {s5*vdd}
+ {td+period} {s0*vdd} {td+period+25e-9} {s1*vdd} {td+period+250e-9} {s2*vdd}
+ {td+period+500e-9} {s3*vdd} {td+period+525e-9} {s4*vdd} {td+period+750e-9} {s5*vdd}
+ {td+2*period} {s0*vdd})
.ends
