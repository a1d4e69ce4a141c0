# Intent of supply_diode: one NMOS region on VSS, which holds the VDDH diode, and one VDDH PMOS
# region whose ring the diode's supply column lands on.
cell = "supply_diode"
supplies = ["VDDH", "VSS"]

[regions]
n = { kind = "nmos", supply = "VSS" }
ph = { kind = "pmos", supply = "VDDH" }

[fingers]
XMD = 1
XMN = 1
XMP = 1
XMN2 = 1

[sensitive]
pairs = []
reason = "a small cell for the supply router; no strike has been studied on it"

[coupling]
opposing = []
weak = []
reason = "a small cell for the supply router; its nets have no coupling study"

[pins]
IN = { x_um = 6.72, edge = "bottom", supply = "VDDH" }
OUT = { x_um = 14.40, edge = "top", supply = "VDDH" }
