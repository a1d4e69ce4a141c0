# A PCCM4-like cell for the solver's reach, not a library cell: the TCM devices with four
# cascode current-limiter PMOS on each mirror branch, template row values as of the commit that
# added it. Each branch (its mirror PMOS and four cascodes) is a five-high series stack, so ph
# holds four units instead of twelve devices. With every device on its own, place() ended the
# span stage FEASIBLE at the library's limit (nushift.place.LIBRARY_LIMIT, 60 units of
# deterministic time per stage). With the stacks, `python -m nushift.place` on this file proves
# both stages OPTIMAL in 0.095 units of deterministic time (0.4 to 0.6 s wall on one worker),
# and tests/test_place.py places it in every run.
cell = "pccm4_like"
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
fingers = 2
finger_w_nm = 1000
l_nm = 130

[[device]]
name = "XMN2"
region = "n"
s = "VSS"
g = "inb"
d = "y"
fingers = 2
finger_w_nm = 1000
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

[[stack]]
name = "A"
region = "ph"
strips = ["VDDH", "a0", "a1", "a2", "a3", "x"]
gates = ["x", "x", "x", "a3", "x"]
finger_w_nm = 500
l_nm = 130

[[stack]]
name = "B"
region = "ph"
strips = ["VDDH", "b0", "b1", "b2", "b3", "y"]
gates = ["x", "x", "x", "x", "x"]
finger_w_nm = 500
l_nm = 130

[[pin]]
net = "IN"
x_nm = 24000
region = "n"

[[pin]]
net = "OUT"
x_nm = 40320
region = "ph"
