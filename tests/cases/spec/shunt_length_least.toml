[sky130.shunt]
length = [0.26, 0.98]
