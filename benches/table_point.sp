nushift table-point bench: one rise and one fall of IN into nu_lc_tcm at a chosen input slew and load

* The models, the temperature, {vdd} (VDDH) and {vddl} come from the caller, and the cell is the
* extracted netlist. nushift/confirm.py sets the .param line below: the input edge (0 to 100 %),
* the load, the half period, the maximum step and IN's high level, the supply of the cell's IN.
XDUT in out vddh vddl 0 nu_lc_tcm
CL out 0 {cl}
VDDH vddh 0 {vdd}
VDDL vddl 0 {vddl}

.param tr=43.75n cl=35f half=1u tmax=0.1n vin={vddl}
* PULSE's pw is the time at vin, so IN's 50 % points are exactly half a period apart
VIN in 0 PULSE(0 {vin} {half} {tr} {tr} {half-tr} {2*half})

.option reltol=1e-4 trtol=1 chgtol=1e-18 abstol=1e-15
.tran {tmax} {5*half} 0 {tmax}

* Measured on the second cycle: IN rises at 3 half periods and falls at 4.
.meas tran delay_rise_s TRIG v(in) VAL={vin/2} RISE=1 TD={3*half} TARG v(out) VAL={vdd/2} RISE=1 TD={3*half}
.meas tran delay_fall_s TRIG v(in) VAL={vin/2} FALL=1 TD={4*half} TARG v(out) VAL={vdd/2} FALL=1 TD={4*half}
.meas tran slew_rise_s TRIG v(out) VAL={0.1*vdd} RISE=1 TD={3*half} TARG v(out) VAL={0.9*vdd} RISE=1 TD={3*half}
.meas tran slew_fall_s TRIG v(out) VAL={0.9*vdd} FALL=1 TD={4*half} TARG v(out) VAL={0.1*vdd} FALL=1 TD={4*half}
.meas tran slew_in_s TRIG v(in) VAL={0.1*vin} RISE=1 TD={3*half} TARG v(in) VAL={0.9*vin} RISE=1 TD={3*half}
* OUT just before each measured edge, and at the end
.meas tran out_before_rise FIND v(out) AT={3*half}
.meas tran out_before_fall FIND v(out) AT={4*half}

.control
run
let out_end = v(out)[length(time) - 1]
echo "out_end = $&out_end"
rusage time
quit
.endc

.end
