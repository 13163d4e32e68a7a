[sky130.c1]
side = [2.0, 30.0]
