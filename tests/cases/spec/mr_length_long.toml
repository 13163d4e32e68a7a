[sky130.mr]
length = [5.0, 20.01]
