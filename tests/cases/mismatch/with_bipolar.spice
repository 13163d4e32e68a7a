.subckt fvf_follower vdd vss in out ibias
XM1 m1d g out in sky130_fd_pr__pfet_01v8_lvt L=2 W=80 nf=16 m=1
XQ1 vss vss out sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1
.ends
