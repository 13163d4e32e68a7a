[sky130.pair]
length = [0.35, 2.0]
