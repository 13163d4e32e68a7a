* unity follower whose output expression is cut short
.subckt fvf_follower vdd vss in out ibias
rbias ibias vss 50k
bout out vss v = v(in) * (1 +
.ends
