[sky130.rd]
length = [1.0, 60.0]
