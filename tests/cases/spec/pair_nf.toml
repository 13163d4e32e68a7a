[sky130.pair]
nf = [15, 32]
