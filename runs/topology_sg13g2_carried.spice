* fvf_follower on ihp-sg13g2 in the sky130 arrangement, typed out for the record Topology on ihp-sg13g2;
* M6 is a common gate over the diode M4 and takes its gate from the reference stack M8 over M7, M12 and
* M16 sink from vcp without a cascode, and every other size is the proposal's
.subckt fvf_follower vdd vss in out ibias
*.PININFO vdd:B vss:B in:I out:O ibias:I

* input pair, replica and level shift
XM1 m1d g out in sg13_lv_pmos w=60u l=1u ng=12 m=1
XM2 m2d g out out sg13_lv_pmos w=60u l=1u ng=12 m=1
XM15 g g out out sg13_lv_pmos w=10u l=1u ng=2 m=1
XM1C x vcp m1d out sg13_lv_pmos w=160u l=0.3u ng=32 m=1
XM2C vcp vcp m2d out sg13_lv_pmos w=160u l=0.3u ng=32 m=1
XRD g vcp vss rppd w=0.5e-6 l=140e-6 m=1 b=0

* replica sinks
XM5C vcp vbn n5 vss sg13_lv_nmos w=80u l=0.3u ng=16 m=1
XM5 n5 n7 vss vss sg13_lv_nmos w=5u l=0.3u ng=1 m=1
XM12 vcp n7 vss vss sg13_lv_nmos w=5u l=0.3u ng=1 m=1
XM16 vcp n7 vss vss sg13_lv_nmos w=1.7u l=0.3u ng=1 m=1

* reference stack, and M6 over the diode M4
XM8 ibias ibias n7 vss sg13_lv_nmos w=40u l=0.3u ng=8 m=1
XM7 n7 n7 vss vss sg13_lv_nmos w=10u l=0.3u ng=2 m=1
XM6 x ibias n4 vss sg13_lv_nmos w=40u l=0.3u ng=8 m=1
XM4 n4 n4 vss vss sg13_lv_nmos w=10u l=0.3u ng=2 m=1

* bias
XM11 vp n7 vss vss sg13_lv_nmos w=4u l=0.3u ng=1 m=1
XM10 vp vp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 m=1
XM13 vbn vp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XM14 vbn vbn vss vss sg13_lv_nmos w=0.85u l=0.3u ng=1 m=1

* output stage
XM3 out x vss vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XM9 out vpa vdd vdd sg13_lv_pmos w=35u l=0.5u ng=7 m=1
XMR vpa vss vp vp sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XC1 vpa x cap_cmim w=16e-6 l=16e-6 m=1

* lead-lag at x
XRZ x xz vss rhigh w=0.5e-6 l=13.4e-6 m=1 b=0
XCZ vdd xz vdd vdd sg13_lv_pmos w=20u l=5u ng=4 m=1
.ends
