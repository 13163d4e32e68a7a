[sky130.pair]
finger_width = 5.49
