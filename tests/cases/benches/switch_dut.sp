* case: an ideal stand-in for nu_lc_tcm with known edges, for checking benches/edges.sp.
* OUT charges to VDDH through RUP and discharges through RDN into CL_DUT while IN is high or
* low; a 50 % delay is R C ln 2 and a 10-90 % slew is R C ln 9 (closed form). With 100 pF the
* edges (69 to 440 ns) sit inside the bench's half period at tt, 250 mV (2.7 us).
.param rup=1k rdn=2k
.subckt nu_lc_tcm IN OUT VDDH VDDL VSS
SUP OUT VDDH IN VSS swon
SDN OUT VSS IN VSS swoff
CL_DUT OUT VSS 100p
.model swon sw vt={vddl/2} vh=0 ron={rup} roff=1e12
.model swoff sw vt={vddl/2} vh=0 ron=1e12 roff={rdn}
.ends
