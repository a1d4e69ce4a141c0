# Two bands, three regions: NMOS region n (band 0), then pl (VDDL) and ph (VDDH) side by side
# in band 1, ph starting band_sep after pl's right end. IN enters n from below, OUT enters ph
# from above. The sensitive pair (INB, OUT) meets across bands: pl's INB drain and n's OUT
# drain are 1000 nm apart in y, so they need 664 nm in x (sqrt(1200^2 - 1000^2), rounded up).
# pl is only 730 nm wide, so OUT in n must move right: the rule widens n from 1600 to 2360.
cell = "two_bands"
sensitive = [["INB", "OUT"]]

[rules]
sd_nm = 300
gap_nm = 300
wide_gap_nm = 900
band_sep_nm = 1000
pin_margin_nm = 400
stub_clear_nm = 300
sens_nm = 1200

[[region]]
name = "n"
band = 0
x0_nm = 0
xmax_nm = 4000
activ_edge_y_nm = 2000
grows = -1
supply = "VSS"

[[region]]
name = "pl"
band = 1
x0_nm = 0
xmax_nm = 1600
activ_edge_y_nm = 3000
grows = 1
supply = "VDDL"

[[region]]
name = "ph"
band = 1
xmax_nm = 4000
activ_edge_y_nm = 3000
grows = 1
supply = "VDDH"

[[device]]
name = "MN1"
region = "n"
s = "VSS"
g = "IN"
d = "X"
fingers = 1
finger_w_nm = 1000
l_nm = 130

[[device]]
name = "MN2"
region = "n"
s = "X"
g = "INB"
d = "OUT"
fingers = 1
finger_w_nm = 1000
l_nm = 130

[[device]]
name = "MP1"
region = "pl"
s = "VDDL"
g = "IN"
d = "INB"
fingers = 1
finger_w_nm = 1000
l_nm = 130

[[device]]
name = "MP2"
region = "ph"
s = "VDDH"
g = "X"
d = "OUT"
fingers = 1
finger_w_nm = 1000
l_nm = 130

[[pin]]
net = "IN"
x_nm = 1200
region = "n"

[[pin]]
net = "OUT"
x_nm = 2600
region = "ph"

[expect]
width_sum_nm = 4360
width_sum_without_sens_nm = 3600
