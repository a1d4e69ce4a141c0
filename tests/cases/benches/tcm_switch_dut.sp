* case: an ideal stand-in for nu_lc_tcm with known energy and edges, for checking benches/tcm_parasitics.sp.
* While IN is high OUT charges from VDDH through RUP and CVDDL empties into VSS. While IN is low
* OUT discharges through RDN and CVDDL charges from VDDL. Over one period VDDH delivers
* (COUT + load) * VDDH^2 and VDDL delivers CVDDL * VDDL^2, and a 50 % delay is R C ln 2.
* With R up to 2k and COUT up to 30 pF (60 ns) every edge settles to 3e-4 within the bench's
* 500 ns half period.
.subckt nu_lc_tcm IN OUT VDDH VDDL VSS rup=1k rdn=2k cout=20p cvddl=100p
SUP VDDH OUT IN VSS swup
SDN OUT VSS IN VSS swdn
COUT OUT VSS {cout}
SLC VDDL lc IN VSS swchg
SLD lc VSS IN VSS swdump
CVDDL lc VSS {cvddl}
.model swup sw vt={vddl/2} vh=0 ron={rup} roff=1e12
.model swdn sw vt={vddl/2} vh=0 ron=1e12 roff={rdn}
.model swchg sw vt={vddl/2} vh=0 ron=1e12 roff=10
.model swdump sw vt={vddl/2} vh=0 ron=10 roff=1e12
.ends
