[sky130.pair]
fingers = [2.5, 16]
