** written for the bin tests: a MOS model that the kit does not have
.subckt fvf_follower vdd vss in out ibias
XM6 x vb6 n4 vss sky130_fd_pr__nfet_01v8_xlvt L=0.51 W=5.5 nf=1 m=1
.ends
