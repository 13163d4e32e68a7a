written_by = "lofvf size"
run = "garbled case"

[M1
W = 80.0
