[sky130.rd]
length = [10.0, 70.1]
