* follower with slope follower_slope about vin_mid and offset follower_offset over the input
* window follower_low to follower_high and flat outside it, one pole at follower_pole,
* follower_rout in series with out, and follower_supply drawn from vdd
.subckt fvf_follower vdd vss in out ibias
rbias ibias vss 50k
isupply vdd vss {follower_supply}

* clamped transfer
bcore core vss v = {follower_slope} * (min(max(v(in), {follower_low}), {follower_high}) - {vin_mid}) + {vin_mid} + {follower_offset}

* one pole
rpole core pole {1 / (2 * 3.141592653589793 * follower_pole * 1e-12)}
cpole pole vss 1e-12

* output resistance
ebuffer drive vss pole vss 1
rout drive out {follower_rout}
.ends
