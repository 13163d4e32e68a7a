[sky130.shunt]
fingers = [1, 1]
length = [0.15, 1.0]
