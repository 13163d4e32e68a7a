# limits of the study netlist runs/topology_sg13g2.spice, the same as sky130's

[inversion]
CZ = 0.1

[window]
MR = [500000, 2e+07]
