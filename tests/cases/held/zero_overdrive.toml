# hand-written: no overdrive above zero
[inversion]
CZ = 0
