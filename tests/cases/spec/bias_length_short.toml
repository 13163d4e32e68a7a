[sky130.bias]
length = [0.3, 8.0]
