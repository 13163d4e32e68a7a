* unity follower with a second-order response at ring_freq, damped by damping_high while the
* input sits above vin_mid and by damping_low below it, so each edge rings by its own damping
.subckt fvf_follower vdd vss in out ibias
.param gyration = {2 * 3.141592653589793 * ring_freq * 1e-12}
rbias ibias vss 50k

* y'' + 2 d wn y' + wn^2 y = wn^2 in, with y on cy and y' / wn on crate
gstate vss y rate vss {gyration}
cy y vss 1e-12
grate vss rate in y {gyration}
crate rate vss 1e-12
bdamp rate vss i = 2 * {gyration} * v(rate) * (v(in) > {vin_mid} ? {damping_high} : {damping_low})

ebuffer out vss y vss 1
.ends
