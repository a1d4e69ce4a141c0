nushift case: static power of nu_lc_tcm from a transient, a second simulation beside benches/tcm_static.sp

* XHIGH's IN starts low and steps to VDDL at 10 ns, XLOW's starts high and steps to 0. The
* power is averaged over the last microsecond of 100 us. With IN low the diode node x creeps
* towards VDDH on leakage alone, so at tt, 25 C, 250 mV the low-state power still read 14 %
* high after 5 us and 0.5 % high after 20 us.
XLOW in_low out_low vddh_low vddl_low 0 nu_lc_tcm
XHIGH in_high out_high vddh_high vddl_high 0 nu_lc_tcm
CL_LOW out_low 0 5f
CL_HIGH out_high 0 5f

VIN_LOW in_low 0 PWL(0 {vddl} 10n {vddl} 11n 0)
VIN_HIGH in_high 0 PWL(0 0 10n 0 11n {vddl})
VDDH_LOW vddh_low 0 {vdd}
VDDL_LOW vddl_low 0 {vddl}
VDDH_HIGH vddh_high 0 {vdd}
VDDL_HIGH vddl_high 0 {vddl}

.param tstop=100u
.meas tran static_power_in_low_nw AVG par('-1e9*(vdd*i(vddh_low)+vddl*i(vddl_low))') FROM={tstop-1u} TO={tstop}
.meas tran static_power_in_high_nw AVG par('-1e9*(vdd*i(vddh_high)+vddl*i(vddl_high))') FROM={tstop-1u} TO={tstop}

.option reltol=1e-4 trtol=1 chgtol=1e-18 abstol=1e-15
.tran 1n {tstop} 0 100n

.control
run
quit
.endc

.end
