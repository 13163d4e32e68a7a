# hand-written: a window of one number
[window]
MR = 5e5
