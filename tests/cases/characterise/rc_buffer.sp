* case: an ideal VDDH buffer with closed-form tables, for checking nushift/characterise.py on a
* cell whose IN swings to VDDH. It is rc_converter.sp with its switches at VDDH/2, values scaled
* to the VDDH grid, and CIN on IN: delays R (COUT + load) ln 2, slews R C ln 9, shortest pulses
* R C ln 10, internal energies COUT VDDH^2 on the rise and CVDDL VDDL^2 on the fall, and an
* input capacitance of CIN whatever VDDL is.
.subckt nu_clkbuf_x8 IN OUT VDDH VDDL VSS
SUP VDDH OUT IN VSS swup
SDN OUT VSS IN VSS swdn
COUT OUT VSS 300f
SLC VDDL lc IN VSS swchg
SLD lc VSS IN VSS swdump
CVDDL lc VSS 1p
CIN IN VSS 10f
.model swup sw vt={vdd/2} vh=0 ron=150 roff=1e12
.model swdn sw vt={vdd/2} vh=0 ron=1e12 roff=300
.model swchg sw vt={vdd/2} vh=0 ron=1e12 roff=10
.model swdump sw vt={vdd/2} vh=0 ron=10 roff=1e12
.ends
