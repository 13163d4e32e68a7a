* unity follower with a second-order low-pass response, natural frequency resonance_freq and
* damping resonance_damping
.subckt fvf_follower vdd vss in out ibias
.param gyration = {2 * 3.141592653589793 * resonance_freq * 1e-12}
rbias ibias vss 50k

* y'' + 2 d wn y' + wn^2 y = wn^2 in, with y on cy and y' / wn on crate
gstate vss y rate vss {gyration}
cy y vss 1e-12
grate vss rate in y {gyration}
crate rate vss 1e-12
rdamp rate vss {1 / (2 * resonance_damping * gyration)}

ebuffer out vss y vss 1
.ends
