# hand-written: MR in both tables
[inversion]
MR = 0.1
[window]
MR = [5e5, 2e7]
