[group.r4]
kits = ["nokit"]
