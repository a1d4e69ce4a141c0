* case: the .ends line missing
* nu_lc_tcm: Traditional Current Mirror level converter (TCM), VDDL -> VDDH, OUT = IN.
* Topology: "Level Converters for Ultra Low Power IoT Applications", section 2 and Table I
* (TCM, 6 devices in the core), reconstructed in doc/study/topologies.md; followed by a
* VDDH stage y -> yb -> OUT whose last inverter has the x1 drive of sg13g2_inv_1.
* Sizes: first sizing, chosen on benches/tcm_convert.sp with benches/tcm_sweep.py at
* VDDL 0.25 V, tt 25 C 1.20 V and ss -40 C 1.08 V (doc/study/tcm_first_sizing.md).
* Devices sg13_lv_nmos / sg13_lv_pmos only. Always ng=1 m=1: the layout draws each finger
* as a separate parallel device (at most 3.0 um wide), which LVS merges.
.subckt nu_lc_tcm IN OUT VDDH VDDL VSS
* core, VDDL input inverter IN -> inb. It drives the 3 um gate of XMN2 at 250 mV, and its
* PMOS sets the falling edge at ss, -40 C, so the PMOS is the widest device.
* fingers: XMPI 2 x 3.00 um, XMNI 1 x 1.50 um
XMPI inb IN VDDL VDDL sg13_lv_pmos w=6.00u l=0.13u ng=1 m=1
XMNI inb IN VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 m=1
* core, pull-downs: MNz1 (gate IN, drain x), MNz2 (gate inb, drain y)
* fingers: XMN1 1 x 2.00 um, XMN2 1 x 3.00 um
XMN1 x IN VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
XMN2 y inb VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=1 m=1
* core, PMOS mirror: MPx1 diode on x, MPx2 copies its current into y (gain 2)
* fingers: XMP1 1 x 0.30 um, XMP2 1 x 0.60 um
XMP1 x x VDDH VDDH sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMP2 y x VDDH VDDH sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
* output stage, VDDH. y -> yb is small: it loads the slow node y and conducts while y ramps.
* fingers: XMN3 1 x 0.30 um, XMP3 1 x 0.30 um
XMN3 yb y VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP3 yb y VDDH VDDH sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
* yb -> OUT, x1 drive (sizes of sg13g2_inv_1)
* fingers: XMN4 1 x 0.74 um, XMP4 1 x 1.12 um
XMN4 OUT yb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP4 OUT yb VDDH VDDH sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
