# Three NMOS that chain through X and Y by diffusion sharing (MA-MC-MB or its mirror). Pin A
# stands right of the 1590 nm chain, so the region reaches its margin (1700 + 400), and only
# the mirror MB-MC-MA, with MA flipped to put VSS beside the pin, brings A's gate (at 1225)
# nearest while keeping stub_clear from the pin's column (its own net's stub too, or the two
# Metal2 wires leave a notch): span sum 475, one optimum. X and Y are single shared strips.
cell = "chain3"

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
name = "MA"
region = "n"
s = "VSS"
g = "A"
d = "X"
fingers = 1
finger_w_nm = 1000
l_nm = 130

[[device]]
name = "MB"
region = "n"
s = "VSS"
g = "B"
d = "Y"
fingers = 1
finger_w_nm = 1000
l_nm = 130

[[device]]
name = "MC"
region = "n"
s = "X"
g = "C"
d = "Y"
fingers = 1
finger_w_nm = 1000
l_nm = 130

[[pin]]
net = "A"
x_nm = 1700
region = "n"

[expect]
width_sum_nm = 2100
span_sum_nm = 475
