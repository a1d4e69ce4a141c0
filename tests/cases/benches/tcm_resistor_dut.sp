* case: a stand-in for nu_lc_tcm that is a resistor from VDDH and one from VDDL to VSS, chosen
* by IN, for benches/tcm_static.sp. With IN low VDDH sees rhl and VDDL sees rll, with IN high
* rhh and rlh, so the static power is VDDH^2/R + VDDL^2/R of that state. OUT is held at VSS
* through 1 Meg and draws nothing.
.subckt nu_lc_tcm IN OUT VDDH VDDL VSS rhl=10meg rll=1meg rhh=4meg rlh=500k
SHL VDDH hl IN VSS swlow
RHL hl VSS {rhl}
SLL VDDL ll IN VSS swlow
RLL ll VSS {rll}
SHH VDDH hh IN VSS swhigh
RHH hh VSS {rhh}
SLH VDDL lh IN VSS swhigh
RLH lh VSS {rlh}
ROUT OUT VSS 1meg
.model swlow sw vt={vddl/2} vh=0 ron=1e12 roff=1
.model swhigh sw vt={vddl/2} vh=0 ron=1 roff=1e12
.ends
