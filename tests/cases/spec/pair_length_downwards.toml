[sky130.pair]
length = [2.0, 0.5]
