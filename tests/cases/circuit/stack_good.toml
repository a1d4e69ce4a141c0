# Intent of stack_cell: both PMOS chains as stacks, listed from VDDH; the stack devices go
# without a finger count.
cell = "stack_cell"
supplies = ["VDDH", "VSS"]

[regions]
n = { kind = "nmos", supply = "VSS" }
ph = { kind = "pmos", supply = "VDDH" }

[fingers]
XMN1 = 1
XMN2 = 1
XMN3 = 1

[stacks]
A = ["XMA1", "XMA2", "XMA3"]
B = ["XMB1", "XMB2", "XMB3"]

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
