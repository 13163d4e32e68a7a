* one shunt device whose output is held by two sources at once, so the operating point is singular
.subckt fvf_follower vdd vss in out ibias
XM3 out in vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2
vhold1 out vss 0.5
vhold2 out vss 0.6
rbias ibias vss 50k
.ends
