* one shunt device whose size card is cut short
.subckt fvf_follower vdd vss in out ibias
XM3 out in vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=
rbias ibias vss 50k
.ends
