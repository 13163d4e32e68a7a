saturated = ["M1"]

[excluded]
CZ = ""
