** a transistor without its length
.subckt fvf_follower vdd vss in out ibias
XM1 m1d g out in sg13_lv_pmos w=60u ng=12 m=1
.ends
