# hand-written: the window runs downwards
[sky130.mr]
resistance = [2e7, 5e5]
