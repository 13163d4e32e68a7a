[group.bias]
devices = ["M14", "M13", "M11", "M10"]

[sky130.bias]
model = {M14 = "nfet_01v8_lvt", M13 = "pfet_01v8_lvt", M11 = "nfet_01v8_lvt", M10 = "pfet_01v8_lvt"}
length = [0.3, 8.0]
