saturated = ["M1", "M2"]
cascode = ["M2"]
