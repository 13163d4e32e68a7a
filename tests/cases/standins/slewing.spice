* follower that slews: a 1 mS transconductor into the load, limited to slew_rise when it
* charges out and to slew_fall when it discharges out
.subckt fvf_follower vdd vss in out ibias
rbias ibias vss 50k
bdrive vss out i = max(min(1e-3 * (v(in) - v(out)), {slew_rise}), -{slew_fall})
.ends
