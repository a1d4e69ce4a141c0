# Intent of stack_cell with a stack naming a device the schematic lacks; it must be refused.
cell = "stack_cell"
supplies = ["VDDH", "VSS"]

[regions]
n = { kind = "nmos", supply = "VSS" }
ph = { kind = "pmos", supply = "VDDH" }

[fingers]
XMA1 = 1
XMA2 = 1
XMA3 = 1
XMB1 = 1
XMB2 = 1
XMB3 = 1
XMN1 = 1
XMN2 = 1
XMN3 = 1

[stacks]
A = ["XMA1", "XMA2", "XMA9"]

[sensitive]
pairs = []
reason = "a small cell for the stack reader; no strike has been studied on it"

[coupling]
opposing = []
weak = []
reason = "a small cell for the stack reader; its nets have no coupling study"

[pins]
IN = { x_um = 6.72, edge = "bottom", supply = "VDDH" }
OUT = { x_um = 14.40, edge = "top", supply = "VDDH" }
