[sky130.pair]
length = [0.34, 2.0]
