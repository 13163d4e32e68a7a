# hand-written: the least overdrive that is above zero
[sky130.cz]
overdrive = 0.001
