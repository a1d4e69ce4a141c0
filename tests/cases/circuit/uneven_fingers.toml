# case: 0.74 um does not fold into 3 fingers on the grid
# Layout intent of nu_lc_tcm: regions, fingers, sensitive pairs, pin x.
# The generator places and routes from this and the schematic; no device or
# wire coordinate is written here.
cell = "nu_lc_tcm"
supplies = ["VDDH", "VDDL", "VSS"]

# One row each: NMOS in a ptap1 ring on VSS (bottom band); VDDL PMOS and
# VDDH PMOS each in their own NWell with an ntap1 ring (top band, left to right).
[regions]
n = { kind = "nmos", supply = "VSS" }
pl = { kind = "pmos", supply = "VDDL" }
ph = { kind = "pmos", supply = "VDDH" }

[fingers]
XMPI = 2
XMNI = 1
XMN1 = 1
XMN2 = 1
XMP1 = 1
XMP2 = 1
XMN3 = 1
XMP3 = 1
XMN4 = 3
XMP4 = 1

# Complementary nodes: the mirror's diode node x against its output y, and the
# output stage's yb against OUT. A strike that pulls both of a pair at once
# flips the stage.
[sensitive]
pairs = [["x", "y"], ["yb", "OUT"]]

# Nets that swing against each other, and nodes driven by subthreshold current (the TCM's).
[coupling]
opposing = [["y", "yb"], ["x", "y"], ["IN", "inb"], ["yb", "OUT"], ["IN", "x"], ["inb", "y"]]
weak = ["x", "y"]

# IN enters at the bottom edge, OUT leaves at the top, on Metal2 (0.48 um grid).
[pins]
IN = { x_um = 24.00, edge = "bottom", supply = "VDDL" }
OUT = { x_um = 40.32, edge = "top", supply = "VDDH" }
