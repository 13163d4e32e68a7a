[sky130.reference]
fingers = [1, 101]
