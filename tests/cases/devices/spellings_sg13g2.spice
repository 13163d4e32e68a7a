** the study's devices as a schematic netlist may spell them: upper-case keys, bare metres and fingers as ng
.subckt fvf_follower vdd vss in out ibias
XM1 m1d g out in sg13_lv_pmos W=60e-6 L=1e-6 ng=12 m=1
XM3 out x vss vss sg13_lv_nmos w=8.0e-6 l=0.13u ng=2 m=1
XRD g vcp vss rppd W=0.5e-6 L=140e-6 m=1 b=0
XRZ x xz vss rhigh w=0.5u l=13.4u m=1 b=0
XC1 vpa x cap_cmim W=16e-6 L=16e-6 m=1
.ends
