[sky130.c1]
side = [1.9, 30.0]
