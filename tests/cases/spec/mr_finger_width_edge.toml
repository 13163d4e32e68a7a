[sky130.mr]
finger_width = 0.42
