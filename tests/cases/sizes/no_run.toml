written_by = "lofvf size"

[M1]
W = 80.0
L = 2.0
nf = 16
