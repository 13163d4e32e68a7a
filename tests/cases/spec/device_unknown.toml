[group.pair]
devices = ["M1", "M2", "M99"]
