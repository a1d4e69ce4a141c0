* A small cell with series stacks for the intent reader: a three-high PMOS diode chain
* XMA1-XMA3 and its copy XMB1-XMB3 with gates on the diode nodes, and two NMOS of unequal
* width in series (XMN1, XMN2).
.subckt stack_cell IN OUT VDDH VSS
XMA1 a1 a1 VDDH VDDH sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XMA2 a2 a2 a1 VDDH sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XMA3 x x a2 VDDH sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XMB1 b1 a1 VDDH VDDH sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XMB2 b2 a2 b1 VDDH sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XMB3 OUT x b2 VDDH sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XMN1 x IN n1 VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
XMN2 n1 IN VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
XMN3 OUT x VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
.ends stack_cell
