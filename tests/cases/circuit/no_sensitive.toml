# case: nu_lc_tcm's intent without its [sensitive] table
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
XMPI = 3
XMNI = 1
XMN1 = 1
XMN2 = 2
XMP1 = 1
XMP2 = 1
XMN3 = 1
XMP3 = 1
XMN4 = 1
XMP4 = 1

# Complementary nodes: the mirror's diode node x against its output y, and the
# output stage's yb against OUT. A strike that pulls both of a pair at once
# flips the stage.

# Nets that swing against each other, and nodes driven by subthreshold current at 250 mV.
# The placer and router weigh coupling between opposing nets and every wire on a weak node.
# y against yb, x against y, IN against inb and yb against OUT are the stages' own inputs and
# outputs; IN against x and inb against y are the pull-downs' gates and drains.
[coupling]
opposing = [["y", "yb"], ["x", "y"], ["IN", "inb"], ["yb", "OUT"], ["IN", "x"], ["inb", "y"]]
weak = ["x", "y"]

# IN enters at the bottom edge, OUT leaves at the top, on Metal2 (0.48 um grid). The pair
# was chosen when the router minimised tracks and then wire: of the grid points tried then
# (IN 4.80 to 9.60 um, OUT 13.44 to 16.32 um) it gave the least wire (150.56 um), and pins far
# to the right stretched every region. The coupling-aware layout keeps it.
[pins]
IN = { x_um = 6.72, edge = "bottom", supply = "VDDL" }
OUT = { x_um = 14.40, edge = "top", supply = "VDDH" }
