* follower that no output level satisfies while in is above unsolved_above or below unsolved_below,
* where out sits 0.5 V under in while above it and 0.5 V over in while below it; out = in elsewhere
.subckt fvf_follower vdd vss in out ibias
rbias ibias vss 50k
bout out vss v = v(in) + ((v(in) > {unsolved_above}) || (v(in) < {unsolved_below}) ? (v(out) > v(in) ? -0.5 : 0.5) : 0)
.ends
