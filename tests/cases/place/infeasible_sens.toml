# One device whose source and drain are a sensitive pair: its two strips stand one gate
# length (130 nm) apart whatever the flip, under sens = 1000 nm, so no placement exists.
cell = "infeasible_sens"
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
xmax_nm = 5000
activ_edge_y_nm = 2000
grows = -1
supply = "VSS"

[[device]]
name = "M1"
region = "n"
s = "X"
g = "A"
d = "XB"
fingers = 1
finger_w_nm = 1000
l_nm = 130

[expect]
status = "INFEASIBLE"
