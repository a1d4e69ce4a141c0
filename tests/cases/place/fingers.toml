# Folded devices: MA in 2 fingers (both end strips carry one net), MB in 3 fingers (its ends
# differ), MC unfolded but of another finger width, so MC may never share a strip.
cell = "fingers"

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
xmax_nm = 8000
activ_edge_y_nm = 2000
grows = -1
supply = "VSS"

[[device]]
name = "MA"
region = "n"
s = "VSS"
g = "A"
d = "X"
fingers = 2
finger_w_nm = 500
l_nm = 130

[[device]]
name = "MB"
region = "n"
s = "X"
g = "B"
d = "Y"
fingers = 3
finger_w_nm = 500
l_nm = 130

[[device]]
name = "MC"
region = "n"
s = "VSS"
g = "C"
d = "Y"
fingers = 1
finger_w_nm = 1000
l_nm = 130
