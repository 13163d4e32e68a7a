[sky130.shunt]
length = [0.24, 0.98]
