[sky130.c1]
side = [5.0, 30.1]
