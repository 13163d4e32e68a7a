[sky130.shunt]
model = "nfet_01v8_lvt"
