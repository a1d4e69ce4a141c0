* nu_lc_pccm4: TCM with four cascode current-limiter stages (PCCM4), VDDL -> VDDH, OUT = IN.
* Topology: "Level Converters for Ultra Low Power IoT Applications", section 3, Fig. 2 and
* Table I (PCCM4, 14 devices in the core), reconstructed in doc/study/topologies.md; followed
* by a VDDH stage y -> yb -> OUT whose last inverter has the x1 drive of sg13g2_inv_1.
* Sizes: chosen on the extracted netlist with benches/pccm4_sizing.py --extracted, from the
* schematic sweep's choice (doc/study/pccm4_sizing.md).
* Devices sg13_lv_nmos / sg13_lv_pmos only. Always ng=1 m=1: the layout draws each finger
* as a separate parallel device (at most 3.0 um wide), which LVS merges.
.subckt nu_lc_pccm4 IN OUT VDDH VDDL VSS
* core, VDDL input inverter IN -> inb and the pull-downs, as in nu_lc_tcm
* fingers: XMPI 3 x 3.00 um, XMNI 1 x 1.50 um
XMPI inb IN VDDL VDDL sg13_lv_pmos w=9.00u l=0.13u ng=1 m=1
XMNI inb IN VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 m=1
* fingers: XMN1 1 x 2.00 um, XMN2 2 x 1.80 um
XMN1 x IN VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
XMN2 y inb VSS VSS sg13_lv_nmos w=3.60u l=0.13u ng=1 m=1
* core, reference stack VDDH -> a1 .. a4 -> x, one multi-gate unit
* Only XMPA1 and XMPA5 are diodes. XMPA2..XMPA4 take their gates from x, so they drop little
* and the two diodes share VDDH. Five diodes (the textbook cascode) starve at 1.2 V with the
* bulks on VDDH: y rose to 0.07 V in a 1 MHz half period.
* fingers: XMPA1 1 x 0.30 um, XMPA2 1 x 0.30 um, XMPA3 1 x 0.30 um, XMPA4 1 x 0.30 um, XMPA5 1 x 0.30 um
XMPA1 a1 a1 VDDH VDDH sg13_lv_pmos w=0.30u l=0.18u ng=1 m=1
XMPA2 a2 x a1 VDDH sg13_lv_pmos w=0.30u l=0.18u ng=1 m=1
XMPA3 a3 x a2 VDDH sg13_lv_pmos w=0.30u l=0.18u ng=1 m=1
XMPA4 a4 x a3 VDDH sg13_lv_pmos w=0.30u l=0.18u ng=1 m=1
XMPA5 x x a4 VDDH sg13_lv_pmos w=0.30u l=0.18u ng=1 m=1
* core, output stack VDDH -> b1 .. b4 -> y, each gate on its partner's (gain 2.7)
* fingers: XMPB1 1 x 0.80 um, XMPB2 1 x 0.80 um, XMPB3 1 x 0.80 um, XMPB4 1 x 0.80 um, XMPB5 1 x 0.80 um
XMPB1 b1 a1 VDDH VDDH sg13_lv_pmos w=0.80u l=0.18u ng=1 m=1
XMPB2 b2 x b1 VDDH sg13_lv_pmos w=0.80u l=0.18u ng=1 m=1
XMPB3 b3 x b2 VDDH sg13_lv_pmos w=0.80u l=0.18u ng=1 m=1
XMPB4 b4 x b3 VDDH sg13_lv_pmos w=0.80u l=0.18u ng=1 m=1
XMPB5 y x b4 VDDH sg13_lv_pmos w=0.80u l=0.18u ng=1 m=1
* output stage, VDDH. y -> yb is skewed low: the long XMP3 limits the current the stage draws
* while y ramps. At 0.50 um rather than 2 um it lets yb rise fast enough that OUT's two slews
* match at 0.5 V, for the same energy per cycle.
* fingers: XMN3 1 x 0.30 um, XMP3 1 x 0.30 um
XMN3 yb y VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP3 yb y VDDH VDDH sg13_lv_pmos w=0.30u l=0.50u ng=1 m=1
* yb -> OUT, x1 drive (sizes of sg13g2_inv_1)
* fingers: XMN4 1 x 0.74 um, XMP4 1 x 1.12 um
XMN4 OUT yb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP4 OUT yb VDDH VDDH sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends nu_lc_pccm4
