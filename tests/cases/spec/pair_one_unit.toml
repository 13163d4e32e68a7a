[sky130.pair]
units = 1
