# An input pin in mid-row: no stub of another net may stand within 400 nm of x = 1100, so
# the tight shared row is illegal and a wide gap opens where the pin's column passes.
cell = "pin_clear"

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
s = "Y"
g = "B"
d = "Z"
fingers = 1
finger_w_nm = 1000
l_nm = 130

[[pin]]
net = "IN"
x_nm = 1100
region = "n"
