* nu_lc_tcm: Traditional Current Mirror level converter (TCM), VDDL -> VDDH, OUT = IN.
* Topology: "Level Converters for Ultra Low Power IoT Applications", section 2 and Table I
* (TCM, 6 devices in the core), reconstructed in doc/study/topologies.md; followed by a
* VDDH stage y -> yb -> OUT whose last inverter has the x1 drive of sg13g2_inv_1.
* Sizes: chosen on the extracted netlist with benches/tcm_sizing.py, for edge matching at
* every corner of the limits file (doc/study/tcm_sizing.md).
* Devices sg13_lv_nmos / sg13_lv_pmos only. Always ng=1 m=1: the layout draws each finger
* as a separate parallel device (at most 3.0 um wide), which LVS merges.
.subckt nu_lc_tcm IN OUT VDDH VDDL VSS
* core, VDDL input inverter IN -> inb. Its PMOS raises inb for the falling edge against the
* gate of XMN2 and inb's wiring, so it is the widest device the VDDL region holds.
* fingers: XMPI 3 x 3.00 um, XMNI 1 x 1.50 um
XMPI inb IN VDDL VDDL sg13_lv_pmos w=9.00u l=0.13u ng=1 m=1
XMNI inb IN VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 m=1
* core, pull-downs: MNz1 (gate IN, drain x), MNz2 (gate inb, drain y)
* fingers: XMN1 1 x 2.00 um, XMN2 2 x 1.80 um
XMN1 x IN VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
XMN2 y inb VSS VSS sg13_lv_nmos w=3.60u l=0.13u ng=1 m=1
* core, PMOS mirror: MPx1 diode on x, MPx2 copies its current into y (gain 1.5)
* fingers: XMP1 1 x 0.30 um, XMP2 1 x 0.45 um
XMP1 x x VDDH VDDH sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMP2 y x VDDH VDDH sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
* output stage, VDDH. y -> yb is small: it loads the slow node y and conducts while y ramps.
* XMP3 is wider than XMN3 so that yb rises as sharply as it falls when y falls slowly.
* fingers: XMN3 1 x 0.30 um, XMP3 1 x 0.45 um
XMN3 yb y VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP3 yb y VDDH VDDH sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
* yb -> OUT, x1 drive (sizes of sg13g2_inv_1)
* fingers: XMN4 1 x 0.74 um, XMP4 1 x 1.12 um
XMN4 OUT yb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP4 OUT yb VDDH VDDH sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends nu_lc_tcm
