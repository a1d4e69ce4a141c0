# Two NMOS whose drains are a sensitive pair (X, XB). Without the rule the narrowest row
# shares the VSS strip and leaves X and XB 560 nm apart; with sens = 1000 nm the row must
# open a gap instead (X and XB at the two ends), so the width optimum moves from 1160 to 1760.
cell = "sens_split"
sensitive = [["X", "XB"]]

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
xmax_nm = 4000
activ_edge_y_nm = 2000
grows = -1
supply = "VSS"

[[device]]
name = "MN1"
region = "n"
s = "VSS"
g = "A"
d = "X"
fingers = 1
finger_w_nm = 1000
l_nm = 130

[[device]]
name = "MN2"
region = "n"
s = "VSS"
g = "B"
d = "XB"
fingers = 1
finger_w_nm = 1000
l_nm = 130

[expect]
width_sum_nm = 1760
width_sum_without_sens_nm = 1160
