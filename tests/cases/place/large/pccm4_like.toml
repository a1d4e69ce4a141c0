# A PCCM4-like cell for the solver's reach, not a library cell: the TCM devices with four
# cascode current-limiter PMOS stacked on each mirror branch (12 PMOS in ph), template row
# values as of this commit. At the library's limit (nushift.layout.LIMIT, 60 units of
# deterministic time per stage) place() ended the span stage FEASIBLE, optimum not proved,
# after 121 s on one worker (2026-12-19): a listed miss in signoff/pending
# (brief:solver:pccm4_like). Not run by the tests, which would spend minutes on it.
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
name = "XC0A"
region = "ph"
s = "VDDH"
g = "x"
d = "a0"
fingers = 1
finger_w_nm = 500
l_nm = 130

[[device]]
name = "XC0B"
region = "ph"
s = "VDDH"
g = "x"
d = "b0"
fingers = 1
finger_w_nm = 500
l_nm = 130

[[device]]
name = "XC1A"
region = "ph"
s = "a0"
g = "x"
d = "a1"
fingers = 1
finger_w_nm = 500
l_nm = 130

[[device]]
name = "XC1B"
region = "ph"
s = "b0"
g = "x"
d = "b1"
fingers = 1
finger_w_nm = 500
l_nm = 130

[[device]]
name = "XC2A"
region = "ph"
s = "a1"
g = "x"
d = "a2"
fingers = 1
finger_w_nm = 500
l_nm = 130

[[device]]
name = "XC2B"
region = "ph"
s = "b1"
g = "x"
d = "b2"
fingers = 1
finger_w_nm = 500
l_nm = 130

[[device]]
name = "XC3A"
region = "ph"
s = "a2"
g = "a3"
d = "a3"
fingers = 1
finger_w_nm = 500
l_nm = 130

[[device]]
name = "XC3B"
region = "ph"
s = "b2"
g = "x"
d = "b3"
fingers = 1
finger_w_nm = 500
l_nm = 130

[[device]]
name = "XMP1"
region = "ph"
s = "a3"
g = "x"
d = "x"
fingers = 1
finger_w_nm = 500
l_nm = 130

[[device]]
name = "XMP2"
region = "ph"
s = "b3"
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
