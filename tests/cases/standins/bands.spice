* unity follower with two band sections in cascade and one pole at band_pole; each section is
* 1 + c s wn / (s^2 + 2 d wn s + wn^2) with d = band_damping and c chosen so that the section's
* gain at its centre (band1_freq, band2_freq) is band1_gain or band2_gain
.subckt fvf_follower vdd vss in out ibias
.param gyration1 = {2 * 3.141592653589793 * band1_freq * 1e-12}
.param gyration2 = {2 * 3.141592653589793 * band2_freq * 1e-12}
rbias ibias vss 50k

* first section
gstate1 vss y1 rate1 vss {gyration1}
cy1 y1 vss 1e-12
grate1 vss rate1 in y1 {gyration1}
crate1 rate1 vss 1e-12
rdamp1 rate1 vss {1 / (2 * band_damping * gyration1)}
bsum1 sum1 vss v = v(in) + {2 * band_damping * (band1_gain - 1)} * v(rate1)

* second section
gstate2 vss y2 rate2 vss {gyration2}
cy2 y2 vss 1e-12
grate2 vss rate2 sum1 y2 {gyration2}
crate2 rate2 vss 1e-12
rdamp2 rate2 vss {1 / (2 * band_damping * gyration2)}
bsum2 sum2 vss v = v(sum1) + {2 * band_damping * (band2_gain - 1)} * v(rate2)

* one pole
rpole sum2 pole {1 / (2 * 3.141592653589793 * band_pole * 1e-12)}
cpole pole vss 1e-12
ebuffer out vss pole vss 1
.ends
