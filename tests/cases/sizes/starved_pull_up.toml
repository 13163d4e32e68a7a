# written for the size tests: the committed sizes of run size_sky130_seed7_200 with M9 cut to two fingers, so
# that I9 falls under I1 + I2 and a short run cannot meet every row
written_by = "typed out for the size tests"
run = "size_sky130_seed7_200 with M9 at two fingers"

[M1]
W = 77.0
L = 2.5
nf = 14

[M2]
W = 77.0
L = 2.5
nf = 14

[M1C]
W = 137.5
L = 1.06
nf = 25

[M2C]
W = 137.5
L = 1.06
nf = 25

[M4]
W = 44.0
L = 3.81
nf = 8

[M5]
W = 22.0
L = 3.81
nf = 4

[M7]
W = 44.0
L = 3.81
nf = 8

[M12]
W = 22.0
L = 3.81
nf = 4

[M5C]
W = 55.0
L = 0.57
nf = 10

[M15]
W = 11.0
L = 2.5
nf = 2

[M16]
W = 5.5
L = 3.55
nf = 1

[M8]
W = 176.0
L = 0.56
nf = 32

[M3]
W = 11.0
L = 0.31
nf = 2

[M6]
W = 176.0
L = 0.55
nf = 32

[M9]
W = 11.0
L = 1.02
nf = 2

[M10]
W = 5.5
L = 0.93
nf = 1

[M11]
W = 22.0
L = 4.07
nf = 4

[M13]
W = 5.5
L = 2.23
nf = 1

[M14]
W = 5.5
L = 5.53
nf = 1

[RD]
L = 59.6

[RZ]
L = 14.6

[CZ]
W = 38.5
L = 13.02
nf = 7

[C1]
W = 16.9
L = 16.9

[MR]
W = 0.45
L = 19.84
nf = 1
