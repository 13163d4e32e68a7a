* one shunt device whose output is held by two sources at once, so the operating point is singular
.subckt fvf_follower vdd vss in out ibias
XM3 out in vss vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
vhold1 out vss 0.5
vhold2 out vss 0.6
rbias ibias vss 50k
.ends
