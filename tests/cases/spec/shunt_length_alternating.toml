[sky130.shunt]
length = [0.25, 1.0]
