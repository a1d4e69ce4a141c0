# Three NMOS, two on one drain net Y. Several rows reach the optimum (mirror images, and
# where the lone device stands), so the test compares objective values, not positions.
cell = "ties"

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
xmax_nm = 5000
activ_edge_y_nm = 2000
grows = -1
supply = "VSS"

[[device]]
name = "M1"
region = "n"
s = "VSS"
g = "A"
d = "Y"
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
finger_w_nm = 1000
l_nm = 130

[[device]]
name = "M3"
region = "n"
s = "VSS"
g = "C"
d = "Z"
fingers = 1
finger_w_nm = 1000
l_nm = 130

[expect]
ties = true
