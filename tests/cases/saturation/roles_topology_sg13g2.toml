# roles of the study netlist runs/topology_sg13g2.spice
saturated = ["M1", "M2", "M15", "M5", "M12", "M16", "M17", "M8", "M7", "M11", "M10", "M13", "M14", "M3", "M9"]
cascode = ["M1C", "M2C", "M17C", "M5C", "M6"]

[excluded]
CZ = "MOS capacitor, held to its inversion rather than to saturation"
MR = "pseudo-resistor, held to a resistance window rather than to saturation"
