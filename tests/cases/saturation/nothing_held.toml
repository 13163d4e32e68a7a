[excluded]
CZ = "MOS capacitor"
