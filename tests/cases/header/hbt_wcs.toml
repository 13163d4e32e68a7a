# the study netlist of ihp-sg13g2 with one more corner, whose bipolar models are worst case
include = "signoff/fvf_sg13g2.limits.toml"

[library]
cells = ["fvf_follower"]
layout = ""
schematic = "runs/topology_sg13g2.spice"

[[bench]]
name = "dc"
deck = "benches/dc.sp"

[[corner]]
name = "tt_hbt_wcs"
process = "tt"
vdd = 1.08
temp = 27
hbt = "wcs"
params = {vin_mid = 0.81, cload = 5e-12, ibias = 10e-6, vstep = 0.3, thd_vpk = 0.2, thd_freq = 1e5, rout_freq = 1e5, gain_freq = 1e3, pass_gain = 0.9, pass_rout = 500, pass_offset = 0.025}
