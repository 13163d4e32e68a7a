* a follower whose output card is cut short
.subckt fvf_follower vdd vss in out ibias
rbias ibias vss 50k
bout out vss v = v(in) * (1 +
.ends
