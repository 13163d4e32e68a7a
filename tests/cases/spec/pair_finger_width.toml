[sky130.pair]
finger_width = 4.99
