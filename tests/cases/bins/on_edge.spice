** written for the bin tests: M6 at 0.5 um and one 5 um finger, both on edges of nfet_01v8_lvt
.subckt fvf_follower vdd vss in out ibias
XM6 x vb6 n4 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 m=1
XM4 n4 n4 vss vss sky130_fd_pr__nfet_01v8_lvt L=4.1 W=5.5 nf=1 m=1
.ends
