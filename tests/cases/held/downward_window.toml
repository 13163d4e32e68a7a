# hand-written: the window runs downwards
[window]
MR = [2e7, 5e5]
