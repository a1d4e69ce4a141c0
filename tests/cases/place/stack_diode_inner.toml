# A three-high PMOS stack from VDDH to x whose first device is a diode on its inner node a1
# (gate a1), so a1's strip is contacted and joined to that gate; a2 goes nowhere else and is
# bare. Beside it MP copies the current into y (gate x), at another width, so no sharing. The
# stack's gates carry two nets, so where they stand depends on its flip. Best: MP, a gap, then
# the stack with VDDH towards MP, 2620 nm wide; x runs from MP's gate to the stack's far end
# (2105 nm) and a1 from its gate to its strip (215 nm), or the mirror of that.
cell = "stack_diode_inner"
sensitive = [["x", "y"]]

[rules]
sd_nm = 300
gap_nm = 300
wide_gap_nm = 900
band_sep_nm = 1000
pin_margin_nm = 400
stub_clear_nm = 400
sens_nm = 1000

[[region]]
name = "ph"
band = 1
x0_nm = 0
xmax_nm = 6000
activ_edge_y_nm = 3000
grows = 1
supply = "VDDH"

[[stack]]
name = "S"
region = "ph"
strips = ["VDDH", "a1", "a2", "x"]
gates = ["a1", "x", "x"]
finger_w_nm = 1000
l_nm = 130

[[device]]
name = "MP"
region = "ph"
s = "VDDH"
g = "x"
d = "y"
fingers = 1
finger_w_nm = 500
l_nm = 130

[expect]
width_sum_nm = 2620
span_sum_nm = 2320
