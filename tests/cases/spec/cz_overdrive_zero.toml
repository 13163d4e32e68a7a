# hand-written: no overdrive for the MOS capacitor
[sky130.cz]
overdrive = 0.0
