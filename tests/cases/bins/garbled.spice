** written for the bin tests: a length with two decimal points
.subckt fvf_follower vdd vss in out ibias
XM6 x vb6 n4 vss sky130_fd_pr__nfet_01v8_lvt L=0.5.1 W=5.5 nf=1 m=1
.ends
