# hand-written: an overdrive on the pseudo-resistor
[sky130.mr]
overdrive = 0.1
