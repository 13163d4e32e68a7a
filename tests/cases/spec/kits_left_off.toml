[sky130.r4]
model = "res_high_po_0p35"
length = [5.0, 60.0]
