* unity follower offset by the level of a hold node that only a capacitor and the conductance
* hold_conductance tie to vss
.subckt fvf_follower vdd vss in out ibias
rbias ibias vss 50k
chold hold vss 1e-12
ghold hold vss hold vss {hold_conductance}
bout out vss v = v(in) + v(hold)
.ends
