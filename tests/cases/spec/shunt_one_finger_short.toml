[sky130.shunt]
fingers = [1, 1]
length = [0.16, 0.98]
