# hand-written: a device the netlist lacks
[inversion]
CZ9 = 0.1
