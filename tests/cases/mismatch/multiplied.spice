.subckt fvf_follower vdd vss in out ibias
XM1 m1d g out in sky130_fd_pr__pfet_01v8_lvt L=2 W=80 nf=16 m=2
.ends
