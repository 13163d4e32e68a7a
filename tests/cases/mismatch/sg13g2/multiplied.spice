* the study netlist with two of M6
.subckt fvf_follower vdd vss in out ibias
XM1 m1d g out in sg13_lv_pmos w=60u l=1u ng=12 m=1
XM2 m2d g out out sg13_lv_pmos w=60u l=1u ng=12 m=1
XM15 g g out out sg13_lv_pmos w=10u l=1u ng=2 m=1
XM1C x vcp m1d out sg13_lv_pmos w=160u l=0.3u ng=32 m=1
XM2C vcp vcp m2d out sg13_lv_pmos w=160u l=0.3u ng=32 m=1
XRD g vcp vss rppd w=0.5e-6 l=140e-6 m=1 b=0
XM5C vcp vbn n5 vss sg13_lv_nmos w=80u l=0.3u ng=16 m=1
XM5 n5 ibias vss vss sg13_lv_nmos w=5u l=0.3u ng=1 m=1
XM12 n5 ibias vss vss sg13_lv_nmos w=5u l=0.3u ng=1 m=1
XM16 n5 ibias vss vss sg13_lv_nmos w=1.7u l=0.3u ng=1 m=1
XM17 m17d g out out sg13_lv_pmos w=30u l=1u ng=6 m=1
XM17C vcg vcp m17d out sg13_lv_pmos w=80u l=0.3u ng=16 m=1
XM8 vcg vcg n8 vss sg13_lv_nmos w=5.25u l=1u ng=1 m=1
XR8 n8 vss vss rppd w=1e-6 l=38.5e-6 m=1 b=0
XM6 x vcg n4 vss sg13_lv_nmos w=10u l=1u ng=2 m=2
XR4 n4 vss vss rppd w=1e-6 l=19e-6 m=1 b=0
XM7 ibias ibias vss vss sg13_lv_nmos w=10u l=0.3u ng=2 m=1
XM11 vp ibias vss vss sg13_lv_nmos w=4u l=0.3u ng=1 m=1
XM10 vp vp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 m=1
XM13 vbn vp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XM14 vbn vbn vss vss sg13_lv_nmos w=0.85u l=0.3u ng=1 m=1
XM3 out x vss vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XM9 out vpa vdd vdd sg13_lv_pmos w=35u l=0.5u ng=7 m=1
XMR vpa vss vp vp sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XC1 vpa x cap_cmim w=16e-6 l=16e-6 m=1
XRZ x xz vss rhigh w=0.5e-6 l=13.4e-6 m=1 b=0
XCZ vdd xz vdd vdd sg13_lv_pmos w=20u l=5u ng=4 m=1
.ends
