** a cut of the follower with one device of each kind that the evaluator sizes
.subckt fvf_follower vdd vss in out ibias
*.PININFO vdd:B vss:B in:I out:O ibias:I
XM1 m1d g out in sky130_fd_pr__pfet_01v8_lvt L=2 W=80 nf=16 m=1
XRD g vcp vss sky130_fd_pr__res_high_po_0p35 L=33 mult=1 m=1
XC1 vpa x sky130_fd_pr__cap_mim_m3_1 W=15 L=15 m=1
.ends
