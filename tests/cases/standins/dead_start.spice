* unity follower gated by an enable latch that holds 0 or 1 V; only start_kick, a current into
* the latch while vdd is under 1 V, lifts it from zero
.subckt fvf_follower vdd vss in out ibias
rbias ibias vss 50k

* enable latch
blatch vss enable i = 1e-6 * ((v(enable) > 0.5 ? 1 : 0) - v(enable))
bkick vss enable i = {start_kick} * (v(vdd) < 1 ? 1 : 0)
cenable enable vss 1e-12

bout out vss v = v(in) * v(enable)
.ends
