# The columns case with a coupling model: A and Y swing against each other and Y is a weak
# node. The narrowest placement (width_sum_without_coupling_nm) holds the two columns one
# grid step apart; the load estimate, the first objective here, parts them further, so pl
# grows past that width. Capacitances are Magic's nominal Metal1 and Metal2 figures for the
# kit, the halo shortened to 2 um so that the case stays small.
cell = "coupling_columns"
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

[coupling]
opposing = [["A", "Y"]]
weak = ["Y"]
weak_factor = 4
m1_width_nm = 260
m1_side_af_um = 28.735
m1_side_offset_nm = -57
m1_ground_af_um = 88
m2_width_nm = 200
m2_side_af_um = 40.981
m2_side_offset_nm = -33
m2_ground_af_um = 73
halo_nm = 2000
column_nm = 4000

[expect]
columns_apart_nm = 2000
width_sum_without_coupling_nm = 4400
