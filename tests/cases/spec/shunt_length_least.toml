[sky130.shunt]
length = [0.26, 1.0]
