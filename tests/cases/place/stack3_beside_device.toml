# A three-high NMOS stack (VSS, P, Q, Y under gates A, B, C) beside a device MD whose gate is
# Y, with the template's row values (sd 720, gap 210, wide gap 2210, stub clear 410 nm). P and
# Q go nowhere else, so they are bare strips with no stub. Pin Y enters at 2060 nm, and the
# optimum stands the stack at the start with bare Q under the pin (its gates 425 nm either
# side keep stub clear): Y's span runs from the pin to MD's gate at 4265 nm, 2205 nm. Were Q
# contacted, no stub could lie under the pin and Y's span would be 3905 nm. MD is narrower
# than the stack, so the two never share a strip.
cell = "stack3_beside_device"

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
x0_nm = 0
xmax_nm = 12000
activ_edge_y_nm = 6100
grows = -1
supply = "VSS"

[[device]]
name = "MD"
region = "n"
s = "VSS"
g = "Y"
d = "Z"
fingers = 1
finger_w_nm = 500
l_nm = 130

[[stack]]
name = "S"
region = "n"
strips = ["VSS", "P", "Q", "Y"]
gates = ["A", "B", "C"]
finger_w_nm = 1000
l_nm = 130

[[pin]]
net = "Y"
x_nm = 2060
region = "n"

[expect]
width_sum_nm = 5050
span_sum_nm = 2205
span_sum_with_contacted_inner_nm = 3905
