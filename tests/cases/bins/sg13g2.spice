** written for the bin tests: ihp-sg13g2's own form, sizes in metres with a suffix and fingers as ng
.subckt fvf_follower vdd vss in out ibias
XM6 x vb6 n4 vss sg13_lv_nmos w=5u l=0.5u ng=1 m=1
.ends
