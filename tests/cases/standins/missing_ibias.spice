* unity follower without its ibias port
.subckt fvf_follower vdd vss in out
eout out vss in vss 1
.ends
