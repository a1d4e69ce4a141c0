* case: a stand-in for nu_lc_pccm4 whose OUT stays at VDDH whatever IN does, for benches/fo4.sp.
* IN carries 5 fF, about the input of an x1 gate.
.subckt nu_lc_pccm4 IN OUT VDDH VDDL VSS
ROUT OUT VDDH 10k
CIN IN VSS 5f
.ends
