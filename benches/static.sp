nushift static bench: each converter's power from VDDH and VDDL together with IN held low and with IN held high

* signoff supplies the models, the temperature, {vdd} (VDDH) and {vddl}, and the converters.
* Ports: IN OUT VDDH VDDL VSS. One instance of each converter for each input level, each with
* its own supplies; figures carry the converter's name in front.
XTCM_LOW in_low out_tcm_low vddh_tcm_low vddl_tcm_low 0 nu_lc_tcm
XTCM_HIGH in_high out_tcm_high vddh_tcm_high vddl_tcm_high 0 nu_lc_tcm
XPCCM4_LOW in_low out_pccm4_low vddh_pccm4_low vddl_pccm4_low 0 nu_lc_pccm4
XPCCM4_HIGH in_high out_pccm4_high vddh_pccm4_high vddl_pccm4_high 0 nu_lc_pccm4

VIN_LOW in_low 0 0
VIN_HIGH in_high 0 {vddl}
VDDH_TCM_LOW vddh_tcm_low 0 {vdd}
VDDL_TCM_LOW vddl_tcm_low 0 {vddl}
VDDH_TCM_HIGH vddh_tcm_high 0 {vdd}
VDDL_TCM_HIGH vddl_tcm_high 0 {vddl}
VDDH_PCCM4_LOW vddh_pccm4_low 0 {vdd}
VDDL_PCCM4_LOW vddl_pccm4_low 0 {vddl}
VDDH_PCCM4_HIGH vddh_pccm4_high 0 {vdd}
VDDL_PCCM4_HIGH vddl_pccm4_high 0 {vddl}

* A converter draws a few pA at ss, -40 C with IN low, so abstol sits well below that, as in the
* edge bench.
.option reltol=1e-4 abstol=1e-15

.control
op
* ngspice carries on after a failed operating point, so the run ends here with an error
let solved = 0
let solved = length(v(out_tcm_low))
if solved = 0
  echo "error: no operating point"
  quit 1
end

* power from each supply, in nW
* ngspice counts a source's current positive into its + terminal, so a supply that delivers
* power has a negative current.
let vdd_v = v(vddh_tcm_low)
let vddl_v = v(vddl_tcm_low)

* nu_lc_tcm
let vddh_low = -1e9 * vdd_v * i(vddh_tcm_low)
let vddl_low = -1e9 * vddl_v * i(vddl_tcm_low)
let p_low = vddh_low + vddl_low
let out_low = v(out_tcm_low)
let vddh_high = -1e9 * vdd_v * i(vddh_tcm_high)
let vddl_high = -1e9 * vddl_v * i(vddl_tcm_high)
let p_high = vddh_high + vddl_high
let out_high = v(out_tcm_high)
echo "nu_lc_tcm_static_power_in_low_nw = $&p_low"
echo "nu_lc_tcm_static_power_in_high_nw = $&p_high"
echo "nu_lc_tcm_vddh_power_in_low_nw = $&vddh_low"
echo "nu_lc_tcm_vddl_power_in_low_nw = $&vddl_low"
echo "nu_lc_tcm_vddh_power_in_high_nw = $&vddh_high"
echo "nu_lc_tcm_vddl_power_in_high_nw = $&vddl_high"
echo "nu_lc_tcm_out_in_low_v = $&out_low"
echo "nu_lc_tcm_out_in_high_v = $&out_high"

* nu_lc_pccm4
let vddh_low = -1e9 * vdd_v * i(vddh_pccm4_low)
let vddl_low = -1e9 * vddl_v * i(vddl_pccm4_low)
let p_low = vddh_low + vddl_low
let out_low = v(out_pccm4_low)
let vddh_high = -1e9 * vdd_v * i(vddh_pccm4_high)
let vddl_high = -1e9 * vddl_v * i(vddl_pccm4_high)
let p_high = vddh_high + vddl_high
let out_high = v(out_pccm4_high)
echo "nu_lc_pccm4_static_power_in_low_nw = $&p_low"
echo "nu_lc_pccm4_static_power_in_high_nw = $&p_high"
echo "nu_lc_pccm4_vddh_power_in_low_nw = $&vddh_low"
echo "nu_lc_pccm4_vddl_power_in_low_nw = $&vddl_low"
echo "nu_lc_pccm4_vddh_power_in_high_nw = $&vddh_high"
echo "nu_lc_pccm4_vddl_power_in_high_nw = $&vddl_high"
echo "nu_lc_pccm4_out_in_low_v = $&out_low"
echo "nu_lc_pccm4_out_in_high_v = $&out_high"
rusage time
quit
.endc

.end
