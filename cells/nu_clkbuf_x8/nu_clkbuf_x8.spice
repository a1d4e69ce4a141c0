* nu_clkbuf_x8: VDDH clock buffer, drive 8, OUT = IN, rise and fall matched in delay and slew.
* Two inverters on VDDH, taper 3. The output NMOS is sg13g2_buf_8's, and both PMOS are about
* 2.5 times their NMOS (the kit's buffer has 1.5), so the rise is as sharp as the fall. Sizes
* from the study "nu_clkbuf_x8: sizing of the VDDH clock buffer", on the cell's own edge in a
* chain at 100 fF. The VDDL port is the strap that passes through the cell; no device uses it.
* Devices sg13_lv_nmos / sg13_lv_pmos only. Always ng=1 m=1: the layout draws each finger
* as a separate parallel device (at most 3.0 um wide), which LVS merges.
.subckt nu_clkbuf_x8 IN OUT VDDH VDDL VSS
* first stage, IN -> a
* fingers: XMN1 1 x 1.975 um, XMP1 2 x 2.47 um
XMN1 a IN VSS VSS sg13_lv_nmos w=1.975u l=0.13u ng=1 m=1
XMP1 a IN VDDH VDDH sg13_lv_pmos w=4.94u l=0.13u ng=1 m=1
* output stage, a -> OUT
* fingers: XMN2 2 x 2.96 um, XMP2 5 x 2.90 um
XMN2 OUT a VSS VSS sg13_lv_nmos w=5.92u l=0.13u ng=1 m=1
XMP2 OUT a VDDH VDDH sg13_lv_pmos w=14.50u l=0.13u ng=1 m=1
.ends nu_clkbuf_x8
