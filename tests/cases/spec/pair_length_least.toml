[sky130.pair]
length = [0.36, 1.98]
