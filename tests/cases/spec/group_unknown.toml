[sky130.nogroup]
model = "pfet_01v8_lvt"
