include = "signoff/fvf_sky130.limits.toml"

[[bench]]
name = "dc"
deck = "benches/dc.sp"

[[bench]]
name = "thd"
deck = "benches/thd.sp"
