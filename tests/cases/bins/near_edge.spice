** written for the bin tests: 5 nm above and 1 nm under the 0.5 um length edge, both nearer than 10 nm
.subckt fvf_follower vdd vss in out ibias
XM6 x vb6 n4 vss sky130_fd_pr__nfet_01v8_lvt L=0.505 W=5.5 nf=1 m=1
XM4 n4 n4 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.499 W=5.5 nf=1 m=1
.ends
