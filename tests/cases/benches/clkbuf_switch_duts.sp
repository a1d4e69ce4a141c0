* case: ideal stand-ins for nu_clkbuf_x8, sg13g2_buf_8 and sg13g2_buf_2 with known edges, for
* checking benches/clkbuf_edges.sp.
* OUT charges to the supply through an up resistor and discharges through a down resistor into
* its own capacitor plus the load, the switches turning at half the supply on IN, so a 50 %
* delay is R C ln 2 and a 10-90 % slew R C ln 9 (closed form). IN is a plain capacitor. Each off
* switch leaks through 1 to 8 Gohm, and nu_clkbuf_x8 also draws vddl^2 / 1 Gohm from VDDL, so
* the leakage with IN low and high differ. The driver sg13g2_buf_2 is fast and is not measured.
* The slowest edge (200 ohm into 0.62 pF) must settle within the bench's 1 ns half period, or the
* next edge starts short of the rail and reads fast, so the capacitors stay this small.
.param nu_rup=100 nu_rdn=200 kit_rup=150 kit_rdn=100
.param nu_cout=0.5p kit_cout=0.25p nu_cin=20f kit_cin=15f

.subckt nu_clkbuf_x8 IN OUT VDDH VDDL VSS
CIN IN VSS {nu_cin}
SUP OUT VDDH IN VSS nu_up
SDN OUT VSS IN VSS nu_down
COUT OUT VSS {nu_cout}
RVDDL VDDL VSS 1g
.model nu_up sw vt={vdd/2} vh=0 ron={nu_rup} roff=1g
.model nu_down sw vt={vdd/2} vh=0 ron=2g roff={nu_rdn}
.ends

.subckt sg13g2_buf_8 X A VDD VSS
CIN A VSS {kit_cin}
SUP X VDD A VSS kit_up
SDN X VSS A VSS kit_down
COUT X VSS {kit_cout}
.model kit_up sw vt={vdd/2} vh=0 ron={kit_rup} roff=4g
.model kit_down sw vt={vdd/2} vh=0 ron=8g roff={kit_rdn}
.ends

.subckt sg13g2_buf_2 X A VDD VSS
SUP X VDD A VSS drive_up
SDN X VSS A VSS drive_down
COUT X VSS 10f
.model drive_up sw vt={vdd/2} vh=0 ron=10 roff=1g
.model drive_down sw vt={vdd/2} vh=0 ron=1g roff=10
.ends
