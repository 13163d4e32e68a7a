[sky130.pair]
length = [0.52, 2.0]
