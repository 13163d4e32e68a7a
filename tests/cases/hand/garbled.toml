include = "signoff/fvf_sky130.limits.toml"
[[corner]
name = "fs_hot"
