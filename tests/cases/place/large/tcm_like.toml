# A cell of library size for solve-time figures and the FEASIBLE status test: the ten devices
# of cells/nu_lc_tcm/nu_lc_tcm.spice (one finger each) with its sensitive pairs and pin x, and
# row values as the template gave them when this case was written (sd 720, gap 210, wide gap
# 2210, band_sep 6160 nm; pin_margin 500 nm is this case's own). Fixed numbers on purpose: a test input, not a build of the cell.
# Too large for brute force; the tests check its placement is legal, not that it is optimal.
cell = "tcm_like"
sensitive = [["x", "y"], ["yb", "OUT"]]

[rules]
sd_nm = 720
gap_nm = 210
wide_gap_nm = 2210
band_sep_nm = 6160
pin_margin_nm = 500
stub_clear_nm = 410
sens_nm = 2000

[[region]]
name = "n"
band = 0
x0_nm = 3100
xmax_nm = 76900
activ_edge_y_nm = 6100
grows = -1
supply = "VSS"

[[region]]
name = "pl"
band = 1
x0_nm = 3100
xmax_nm = 76900
activ_edge_y_nm = 18820
grows = 1
supply = "VDDL"

[[region]]
name = "ph"
band = 1
xmax_nm = 76900
activ_edge_y_nm = 18820
grows = 1
supply = "VDDH"

[[device]]
name = "XMPI"
region = "pl"
s = "VDDL"
g = "IN"
d = "inb"
fingers = 1
finger_w_nm = 500
l_nm = 130

[[device]]
name = "XMNI"
region = "n"
s = "VSS"
g = "IN"
d = "inb"
fingers = 1
finger_w_nm = 500
l_nm = 130

[[device]]
name = "XMN1"
region = "n"
s = "VSS"
g = "IN"
d = "x"
fingers = 1
finger_w_nm = 2000
l_nm = 130

[[device]]
name = "XMN2"
region = "n"
s = "VSS"
g = "inb"
d = "y"
fingers = 1
finger_w_nm = 2000
l_nm = 130

[[device]]
name = "XMP1"
region = "ph"
s = "VDDH"
g = "x"
d = "x"
fingers = 1
finger_w_nm = 500
l_nm = 130

[[device]]
name = "XMP2"
region = "ph"
s = "VDDH"
g = "x"
d = "y"
fingers = 1
finger_w_nm = 500
l_nm = 130

[[device]]
name = "XMN3"
region = "n"
s = "VSS"
g = "y"
d = "yb"
fingers = 1
finger_w_nm = 740
l_nm = 130

[[device]]
name = "XMP3"
region = "ph"
s = "VDDH"
g = "y"
d = "yb"
fingers = 1
finger_w_nm = 1120
l_nm = 130

[[device]]
name = "XMN4"
region = "n"
s = "VSS"
g = "yb"
d = "OUT"
fingers = 1
finger_w_nm = 740
l_nm = 130

[[device]]
name = "XMP4"
region = "ph"
s = "VDDH"
g = "yb"
d = "OUT"
fingers = 1
finger_w_nm = 1120
l_nm = 130

[[pin]]
net = "IN"
x_nm = 24000
region = "n"

[[pin]]
net = "OUT"
x_nm = 40320
region = "ph"
