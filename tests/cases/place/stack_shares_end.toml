# A two-high NMOS stack (VSS, m, Y under gates A, B) and a device MC of the same width whose
# source is Y and whose gate is A. Sharing Y's strip is the narrowest row, 1590 nm; it needs
# the stack's Y end against MC's source, and then A's gates stand 860 nm apart either way.
cell = "stack_shares_end"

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

[[stack]]
name = "S"
region = "n"
strips = ["VSS", "m", "Y"]
gates = ["A", "B"]
finger_w_nm = 1000
l_nm = 130

[[device]]
name = "MC"
region = "n"
s = "Y"
g = "A"
d = "Z"
fingers = 1
finger_w_nm = 1000
l_nm = 130

[expect]
width_sum_nm = 1590
span_sum_nm = 860
