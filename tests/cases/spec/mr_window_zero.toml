# hand-written: a window that starts at zero
[sky130.mr]
resistance = [0, 2e7]
