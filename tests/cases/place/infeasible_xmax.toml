# Two unshareable NMOS need 1760 nm (730 + 300 + 730); the region ends at 1500.
cell = "infeasible_xmax"

[rules]
sd_nm = 300
gap_nm = 300
wide_gap_nm = 900
band_sep_nm = 1000
pin_margin_nm = 400
stub_clear_nm = 400
sens_nm = 1000

[[region]]
name = "n"
band = 0
x0_nm = 0
xmax_nm = 1500
activ_edge_y_nm = 2000
grows = -1
supply = "VSS"

[[device]]
name = "M1"
region = "n"
s = "VSS"
g = "A"
d = "X"
fingers = 1
finger_w_nm = 1000
l_nm = 130

[[device]]
name = "M2"
region = "n"
s = "VSS"
g = "B"
d = "Y"
fingers = 1
finger_w_nm = 500
l_nm = 130

[expect]
status = "INFEASIBLE"
