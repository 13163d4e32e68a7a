** written for the bin tests: lengths clear, but 20 um over 4 fingers and 30 um over 10 are on width edges
.subckt fvf_follower vdd vss in out ibias
XM5 m1d vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=3 W=20 nf=4 m=1
XM1 m1d g out in sky130_fd_pr__pfet_01v8_lvt L=2.1
+ W=30 nf=10 m=1
.ends
