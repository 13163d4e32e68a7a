[sky130.pair]
model = "pfet_bogus"
