* follower without its output stage, so nothing but the load holds out
.subckt fvf_follower vdd vss in out ibias
rbias ibias vss 50k
.ends
