# sizes typed in, which the reader must refuse
run = "typed in"

[M1]
W = 80.0
L = 2.0
nf = 16
