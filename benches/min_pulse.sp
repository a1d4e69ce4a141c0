nushift minimum pulse width bench: one IN pulse into nu_lc_tcm, OUT's extreme and final value

* The models, the temperature, {vdd} (VDDH) and {vddl} come from the caller; the cell is the
* extracted netlist. nushift/confirm.py sets the pulse on the .param line below: its width
* between the 50 % points of IN, IN's high level (vin, the supply of the cell's IN), OUT's load
* (cl, the characteriser's pulse load), its polarity (v0 before and after, v1 during), its edge
* (0 to 100 %) and the run's length and step.
XDUT in out vddh vddl 0 nu_lc_tcm
CL out 0 {cl}
VDDH vddh 0 {vdd}
VDDL vddl 0 {vddl}

.param width=100n vin={vddl} cl=10f v0=0 v1={vin} tr=10n td=200n tstop=4u tmax=0.5n
* PULSE's pw is the time at v1, so the 50 % to 50 % width is pw plus one edge
VIN in 0 PULSE({v0} {v1} {td} {tr} {tr} {width-tr} {100*tstop})

.option reltol=1e-4 trtol=1 chgtol=1e-18 abstol=1e-15
.tran {tmax} {tstop} 0 {tmax}

* OUT's extremes never fail to measure
.meas tran out_max MAX v(out)
.meas tran out_min MIN v(out)

.control
run
let out_end = v(out)[length(time) - 1]
echo "out_end = $&out_end"
rusage time
quit
.endc

.end
