nushift TCM static bench: power from VDDH and VDDL together with IN held low and with IN held high

* signoff supplies the models, the temperature, {vdd} (VDDH) and {vddl}, and the cell
* nu_lc_tcm. Ports: IN OUT VDDH VDDL VSS. One instance for each input level, each with its
* own supplies.
XLOW in_low out_low vddh_low vddl_low 0 nu_lc_tcm
XHIGH in_high out_high vddh_high vddl_high 0 nu_lc_tcm

VIN_LOW in_low 0 0
VIN_HIGH in_high 0 {vddl}
VDDH_LOW vddh_low 0 {vdd}
VDDL_LOW vddl_low 0 {vddl}
VDDH_HIGH vddh_high 0 {vdd}
VDDL_HIGH vddl_high 0 {vddl}

* The cell draws a few pA at ss, -40 C with IN low, so abstol sits well below that, as in the
* edge bench.
.option reltol=1e-4 abstol=1e-15

.control
op
* ngspice carries on after a failed operating point, so the run ends here with an error
let solved = 0
let solved = length(v(out_low))
if solved = 0
  echo "error: no operating point"
  quit 1
end

* power from each supply, in nW
* ngspice counts a source's current positive into its + terminal, so a supply that delivers
* power has a negative current.
let vdd_v = v(vddh_low)
let vddl_v = v(vddl_low)
let vddh_in_low = -1e9 * vdd_v * i(vddh_low)
let vddl_in_low = -1e9 * vddl_v * i(vddl_low)
let vddh_in_high = -1e9 * vdd_v * i(vddh_high)
let vddl_in_high = -1e9 * vddl_v * i(vddl_high)
let p_low = vddh_in_low + vddl_in_low
let p_high = vddh_in_high + vddl_in_high
let level_low = v(out_low)
let level_high = v(out_high)
echo "static_power_in_low_nw = $&p_low"
echo "static_power_in_high_nw = $&p_high"
echo "vddh_power_in_low_nw = $&vddh_in_low"
echo "vddl_power_in_low_nw = $&vddl_in_low"
echo "vddh_power_in_high_nw = $&vddh_in_high"
echo "vddl_power_in_high_nw = $&vddl_in_high"
echo "out_in_low_v = $&level_low"
echo "out_in_high_v = $&level_high"
rusage time
quit
.endc

.end
