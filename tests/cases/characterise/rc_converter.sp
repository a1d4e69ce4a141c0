* case: an ideal converter with closed-form tables, for checking nushift/characterise.py.
* OUT = IN: a switch from VDDH (RUP) while IN is above VDDL/2, one to VSS (RDN) below it, so
* every delay from IN's 50 % point is R (COUT + load) ln 2, every 10-90 % slew R C ln 9, and the
* shortest pulse that takes OUT past 90 % (or under 10 %) and back is R C ln 10. VDDH delivers
* (COUT + load) VDDH^2 on each rising edge; on each falling edge VDDL charges CVDDL, so VDDL
* delivers CVDDL VDDL^2 and CVDDL empties into VSS on the next rise.
.subckt nu_lc_tcm IN OUT VDDH VDDL VSS
SUP VDDH OUT IN VSS swup
SDN OUT VSS IN VSS swdn
COUT OUT VSS 20p
SLC VDDL lc IN VSS swchg
SLD lc VSS IN VSS swdump
CVDDL lc VSS 100p
.model swup sw vt={vddl/2} vh=0 ron=1k roff=1e12
.model swdn sw vt={vddl/2} vh=0 ron=1e12 roff=2k
.model swchg sw vt={vddl/2} vh=0 ron=1e12 roff=10
.model swdump sw vt={vddl/2} vh=0 ron=10 roff=1e12
.ends
