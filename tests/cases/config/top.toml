include = "limits.toml"

[[corner]]
name = "hot"
process = "ff"
vdd = 1.6
temp = 125
res = "low"
cap = "low"
params = {vin_mid = 1.12}

[spice]
options = "klu"
