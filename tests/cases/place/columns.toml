# Two bands joined by Metal2 columns modelled in the placement (col_pitch_nm set): nets A and
# Y have stubs in n and in pl, so each needs a column on the 400 nm grid inside both regions,
# 300 nm (stub_clear) from every stub and pin there and from the other column. pl's single
# device is too narrow to hold two such columns, so pl grows: the optimum is wider than the
# same case without columns (expect.width_sum_without_columns_nm).
cell = "columns"

[rules]
sd_nm = 300
gap_nm = 300
wide_gap_nm = 900
band_sep_nm = 1000
pin_margin_nm = 400
stub_clear_nm = 300
sens_nm = 1000
col_pitch_nm = 400

[[region]]
name = "n"
band = 0
x0_nm = 0
xmax_nm = 3200
activ_edge_y_nm = 2000
grows = -1
supply = "VSS"

[[region]]
name = "pl"
band = 1
x0_nm = 0
xmax_nm = 3200
activ_edge_y_nm = 6000
grows = 1
supply = "VDD"

[[device]]
name = "MN1"
region = "n"
s = "VSS"
g = "A"
d = "Y"
fingers = 1
finger_w_nm = 1000
l_nm = 130

[[device]]
name = "MN2"
region = "n"
s = "VSS"
g = "B"
d = "Y"
fingers = 1
finger_w_nm = 1000
l_nm = 130

[[device]]
name = "MP1"
region = "pl"
s = "VDD"
g = "A"
d = "Y"
fingers = 1
finger_w_nm = 1000
l_nm = 130

[[pin]]
net = "B"
x_nm = 2000
region = "n"

[expect]
width_sum_nm = 4400
span_sum_nm = 3060
width_sum_without_columns_nm = 3130
