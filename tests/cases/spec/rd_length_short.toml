[sky130.rd]
length = [0.9, 60.0]
