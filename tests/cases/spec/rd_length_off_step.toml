[sky130.rd]
length = [10.05, 60.0]
