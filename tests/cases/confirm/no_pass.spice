* a follower whose output has no DC path, so the mc bench refuses its operating point
.subckt fvf_follower vdd vss in out ibias
rbias ibias vss 50k
cout out vss 1p
.ends
