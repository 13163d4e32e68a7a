** written for the bin tests: a width left as a parameter expression
.subckt fvf_follower vdd vss in out ibias
XM1 m1d g out in sky130_fd_pr__pfet_01v8_lvt L=2.1 W={w_m1} nf=16 m=1
.ends
