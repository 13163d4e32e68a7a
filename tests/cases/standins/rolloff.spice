* unity follower that bends away from in as a parabola above rolloff_high and below rolloff_low;
* a positive curvature (in 1/V) flattens the transfer towards the outside, a negative one steepens it
.subckt fvf_follower vdd vss in out ibias
.param high_curvature = {rolloff_high_curvature}
.param low_curvature = {rolloff_low_curvature}
rbias ibias vss 50k
bout out vss v = v(in) + {low_curvature} * max({rolloff_low} - v(in), 0) * max({rolloff_low} - v(in), 0)
+ - {high_curvature} * max(v(in) - {rolloff_high}, 0) * max(v(in) - {rolloff_high}, 0)
.ends
