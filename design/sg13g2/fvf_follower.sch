v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by make_schematic.py from its device table.
Change that and rerun the script rather than editing this view.} -480 -600 0 0 0.4 0.4 {}
C {iopin.sym} -400 -440 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p_vss lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p_in lab=in}
C {opin.sym} -400 -260 0 0 {name=p_out lab=out}
C {ipin.sym} -400 -200 0 0 {name=p_ibias lab=ibias}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1
w=60u
l=1u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 30 20 60 {lab=m1d}
C {lab_pin.sym} 20 60 0 1 {name=l_M1_d lab=m1d}
N -20 0 -80 0 {lab=g}
C {lab_pin.sym} -80 0 0 0 {name=l_M1_g lab=g}
N 20 -30 20 -60 {lab=out}
C {lab_pin.sym} 20 -60 0 1 {name=l_M1_s lab=out}
N 20 0 150 0 {lab=in}
C {lab_pin.sym} 150 0 0 1 {name=l_M1_b lab=in}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=M2
w=60u
l=1u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 440 30 440 60 {lab=m2d}
C {lab_pin.sym} 440 60 0 1 {name=l_M2_d lab=m2d}
N 400 0 340 0 {lab=g}
C {lab_pin.sym} 340 0 0 0 {name=l_M2_g lab=g}
N 440 -30 440 -60 {lab=out}
C {lab_pin.sym} 440 -60 0 1 {name=l_M2_s lab=out}
N 440 0 570 0 {lab=out}
C {lab_pin.sym} 570 0 0 1 {name=l_M2_b lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=M15
w=10u
l=1u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 860 30 860 60 {lab=g}
C {lab_pin.sym} 860 60 0 1 {name=l_M15_d lab=g}
N 820 0 760 0 {lab=g}
C {lab_pin.sym} 760 0 0 0 {name=l_M15_g lab=g}
N 860 -30 860 -60 {lab=out}
C {lab_pin.sym} 860 -60 0 1 {name=l_M15_s lab=out}
N 860 0 990 0 {lab=out}
C {lab_pin.sym} 990 0 0 1 {name=l_M15_b lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -220 0 0 {name=M1C
w=160u
l=0.3u
ng=32
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -190 20 -160 {lab=x}
C {lab_pin.sym} 20 -160 0 1 {name=l_M1C_d lab=x}
N -20 -220 -80 -220 {lab=vcp}
C {lab_pin.sym} -80 -220 0 0 {name=l_M1C_g lab=vcp}
N 20 -250 20 -280 {lab=m1d}
C {lab_pin.sym} 20 -280 0 1 {name=l_M1C_s lab=m1d}
N 20 -220 150 -220 {lab=out}
C {lab_pin.sym} 150 -220 0 1 {name=l_M1C_b lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -220 0 0 {name=M2C
w=160u
l=0.3u
ng=32
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 440 -190 440 -160 {lab=vcp}
C {lab_pin.sym} 440 -160 0 1 {name=l_M2C_d lab=vcp}
N 400 -220 340 -220 {lab=vcp}
C {lab_pin.sym} 340 -220 0 0 {name=l_M2C_g lab=vcp}
N 440 -250 440 -280 {lab=m2d}
C {lab_pin.sym} 440 -280 0 1 {name=l_M2C_s lab=m2d}
N 440 -220 570 -220 {lab=out}
C {lab_pin.sym} 570 -220 0 1 {name=l_M2C_b lab=out}
C {sg13g2_pr/rppd.sym} 1260 -220 0 0 {name=RD
w=0.5e-6
l=140e-6
model=rppd
body=vss
b=0
m=1
spiceprefix=X
}
N 1260 -250 1260 -280 {lab=g}
C {lab_pin.sym} 1260 -280 0 1 {name=l_RD_p lab=g}
N 1260 -190 1260 -160 {lab=vcp}
C {lab_pin.sym} 1260 -160 0 1 {name=l_RD_m lab=vcp}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 220 0 0 {name=M5C
w=80u
l=0.3u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 440 190 440 160 {lab=vcp}
C {lab_pin.sym} 440 160 0 1 {name=l_M5C_d lab=vcp}
N 400 220 340 220 {lab=vbn}
C {lab_pin.sym} 340 220 0 0 {name=l_M5C_g lab=vbn}
N 440 250 440 280 {lab=n5}
C {lab_pin.sym} 440 280 0 1 {name=l_M5C_s lab=n5}
N 440 220 570 220 {lab=vss}
C {lab_pin.sym} 570 220 0 1 {name=l_M5C_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 440 0 0 {name=M5
w=5u
l=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 440 410 440 380 {lab=n5}
C {lab_pin.sym} 440 380 0 1 {name=l_M5_d lab=n5}
N 400 440 340 440 {lab=ibias}
C {lab_pin.sym} 340 440 0 0 {name=l_M5_g lab=ibias}
N 440 470 440 500 {lab=vss}
C {lab_pin.sym} 440 500 0 1 {name=l_M5_s lab=vss}
N 440 440 570 440 {lab=vss}
C {lab_pin.sym} 570 440 0 1 {name=l_M5_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 440 0 0 {name=M12
w=5u
l=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 860 410 860 380 {lab=n5}
C {lab_pin.sym} 860 380 0 1 {name=l_M12_d lab=n5}
N 820 440 760 440 {lab=ibias}
C {lab_pin.sym} 760 440 0 0 {name=l_M12_g lab=ibias}
N 860 470 860 500 {lab=vss}
C {lab_pin.sym} 860 500 0 1 {name=l_M12_s lab=vss}
N 860 440 990 440 {lab=vss}
C {lab_pin.sym} 990 440 0 1 {name=l_M12_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 220 0 0 {name=M16
w=1.7u
l=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 860 190 860 160 {lab=n5}
C {lab_pin.sym} 860 160 0 1 {name=l_M16_d lab=n5}
N 820 220 760 220 {lab=ibias}
C {lab_pin.sym} 760 220 0 0 {name=l_M16_g lab=ibias}
N 860 250 860 280 {lab=vss}
C {lab_pin.sym} 860 280 0 1 {name=l_M16_s lab=vss}
N 860 220 990 220 {lab=vss}
C {lab_pin.sym} 990 220 0 1 {name=l_M16_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=M17
w=30u
l=1u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1280 30 1280 60 {lab=m17d}
C {lab_pin.sym} 1280 60 0 1 {name=l_M17_d lab=m17d}
N 1240 0 1180 0 {lab=g}
C {lab_pin.sym} 1180 0 0 0 {name=l_M17_g lab=g}
N 1280 -30 1280 -60 {lab=out}
C {lab_pin.sym} 1280 -60 0 1 {name=l_M17_s lab=out}
N 1280 0 1410 0 {lab=out}
C {lab_pin.sym} 1410 0 0 1 {name=l_M17_b lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -220 0 0 {name=M17C
w=80u
l=0.3u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 860 -190 860 -160 {lab=vcg}
C {lab_pin.sym} 860 -160 0 1 {name=l_M17C_d lab=vcg}
N 820 -220 760 -220 {lab=vcp}
C {lab_pin.sym} 760 -220 0 0 {name=l_M17C_g lab=vcp}
N 860 -250 860 -280 {lab=m17d}
C {lab_pin.sym} 860 -280 0 1 {name=l_M17C_s lab=m17d}
N 860 -220 990 -220 {lab=out}
C {lab_pin.sym} 990 -220 0 1 {name=l_M17C_b lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 220 0 0 {name=M8
w=5.25u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1280 190 1280 160 {lab=vcg}
C {lab_pin.sym} 1280 160 0 1 {name=l_M8_d lab=vcg}
N 1240 220 1180 220 {lab=vcg}
C {lab_pin.sym} 1180 220 0 0 {name=l_M8_g lab=vcg}
N 1280 250 1280 280 {lab=n8}
C {lab_pin.sym} 1280 280 0 1 {name=l_M8_s lab=n8}
N 1280 220 1410 220 {lab=vss}
C {lab_pin.sym} 1410 220 0 1 {name=l_M8_b lab=vss}
C {sg13g2_pr/rppd.sym} 1260 440 0 0 {name=R8
w=1e-6
l=38.5e-6
model=rppd
body=vss
b=0
m=1
spiceprefix=X
}
N 1260 410 1260 380 {lab=n8}
C {lab_pin.sym} 1260 380 0 1 {name=l_R8_p lab=n8}
N 1260 470 1260 500 {lab=vss}
C {lab_pin.sym} 1260 500 0 1 {name=l_R8_m lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M6
w=10u
l=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 190 20 160 {lab=x}
C {lab_pin.sym} 20 160 0 1 {name=l_M6_d lab=x}
N -20 220 -80 220 {lab=vcg}
C {lab_pin.sym} -80 220 0 0 {name=l_M6_g lab=vcg}
N 20 250 20 280 {lab=n4}
C {lab_pin.sym} 20 280 0 1 {name=l_M6_s lab=n4}
N 20 220 150 220 {lab=vss}
C {lab_pin.sym} 150 220 0 1 {name=l_M6_b lab=vss}
C {sg13g2_pr/rppd.sym} 0 440 0 0 {name=R4
w=1e-6
l=19e-6
model=rppd
body=vss
b=0
m=1
spiceprefix=X
}
N 0 410 0 380 {lab=n4}
C {lab_pin.sym} 0 380 0 1 {name=l_R4_p lab=n4}
N 0 470 0 500 {lab=vss}
C {lab_pin.sym} 0 500 0 1 {name=l_R4_m lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 220 0 0 {name=M7
w=10u
l=0.3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1700 190 1700 160 {lab=ibias}
C {lab_pin.sym} 1700 160 0 1 {name=l_M7_d lab=ibias}
N 1660 220 1600 220 {lab=ibias}
C {lab_pin.sym} 1600 220 0 0 {name=l_M7_g lab=ibias}
N 1700 250 1700 280 {lab=vss}
C {lab_pin.sym} 1700 280 0 1 {name=l_M7_s lab=vss}
N 1700 220 1830 220 {lab=vss}
C {lab_pin.sym} 1830 220 0 1 {name=l_M7_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 440 0 0 {name=M11
w=4u
l=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2120 410 2120 380 {lab=vp}
C {lab_pin.sym} 2120 380 0 1 {name=l_M11_d lab=vp}
N 2080 440 2020 440 {lab=ibias}
C {lab_pin.sym} 2020 440 0 0 {name=l_M11_g lab=ibias}
N 2120 470 2120 500 {lab=vss}
C {lab_pin.sym} 2120 500 0 1 {name=l_M11_s lab=vss}
N 2120 440 2250 440 {lab=vss}
C {lab_pin.sym} 2250 440 0 1 {name=l_M11_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -440 0 0 {name=M10
w=5u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2120 -410 2120 -380 {lab=vp}
C {lab_pin.sym} 2120 -380 0 1 {name=l_M10_d lab=vp}
N 2080 -440 2020 -440 {lab=vp}
C {lab_pin.sym} 2020 -440 0 0 {name=l_M10_g lab=vp}
N 2120 -470 2120 -500 {lab=vdd}
C {lab_pin.sym} 2120 -500 0 1 {name=l_M10_s lab=vdd}
N 2120 -440 2250 -440 {lab=vdd}
C {lab_pin.sym} 2250 -440 0 1 {name=l_M10_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 -440 0 0 {name=M13
w=2u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2540 -410 2540 -380 {lab=vbn}
C {lab_pin.sym} 2540 -380 0 1 {name=l_M13_d lab=vbn}
N 2500 -440 2440 -440 {lab=vp}
C {lab_pin.sym} 2440 -440 0 0 {name=l_M13_g lab=vp}
N 2540 -470 2540 -500 {lab=vdd}
C {lab_pin.sym} 2540 -500 0 1 {name=l_M13_s lab=vdd}
N 2540 -440 2670 -440 {lab=vdd}
C {lab_pin.sym} 2670 -440 0 1 {name=l_M13_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 440 0 0 {name=M14
w=0.85u
l=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2540 410 2540 380 {lab=vbn}
C {lab_pin.sym} 2540 380 0 1 {name=l_M14_d lab=vbn}
N 2500 440 2440 440 {lab=vbn}
C {lab_pin.sym} 2440 440 0 0 {name=l_M14_g lab=vbn}
N 2540 470 2540 500 {lab=vss}
C {lab_pin.sym} 2540 500 0 1 {name=l_M14_s lab=vss}
N 2540 440 2670 440 {lab=vss}
C {lab_pin.sym} 2670 440 0 1 {name=l_M14_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 440 0 0 {name=M3
w=8u
l=0.13u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1700 410 1700 380 {lab=out}
C {lab_pin.sym} 1700 380 0 1 {name=l_M3_d lab=out}
N 1660 440 1600 440 {lab=x}
C {lab_pin.sym} 1600 440 0 0 {name=l_M3_g lab=x}
N 1700 470 1700 500 {lab=vss}
C {lab_pin.sym} 1700 500 0 1 {name=l_M3_s lab=vss}
N 1700 440 1830 440 {lab=vss}
C {lab_pin.sym} 1830 440 0 1 {name=l_M3_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -440 0 0 {name=M9
w=35u
l=0.5u
ng=7
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1280 -410 1280 -380 {lab=out}
C {lab_pin.sym} 1280 -380 0 1 {name=l_M9_d lab=out}
N 1240 -440 1180 -440 {lab=vpa}
C {lab_pin.sym} 1180 -440 0 0 {name=l_M9_g lab=vpa}
N 1280 -470 1280 -500 {lab=vdd}
C {lab_pin.sym} 1280 -500 0 1 {name=l_M9_s lab=vdd}
N 1280 -440 1410 -440 {lab=vdd}
C {lab_pin.sym} 1410 -440 0 1 {name=l_M9_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -440 0 0 {name=MR
w=0.15u
l=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1700 -410 1700 -380 {lab=vpa}
C {lab_pin.sym} 1700 -380 0 1 {name=l_MR_d lab=vpa}
N 1660 -440 1600 -440 {lab=vss}
C {lab_pin.sym} 1600 -440 0 0 {name=l_MR_g lab=vss}
N 1700 -470 1700 -500 {lab=vp}
C {lab_pin.sym} 1700 -500 0 1 {name=l_MR_s lab=vp}
N 1700 -440 1830 -440 {lab=vp}
C {lab_pin.sym} 1830 -440 0 1 {name=l_MR_b lab=vp}
C {sg13g2_pr/cap_cmim.sym} 840 -440 0 0 {name=C1
model=cap_cmim
w=16e-6
l=16e-6
m=1
spiceprefix=X
}
N 840 -470 840 -500 {lab=vpa}
C {lab_pin.sym} 840 -500 0 1 {name=l_C1_top lab=vpa}
N 840 -410 840 -380 {lab=x}
C {lab_pin.sym} 840 -380 0 1 {name=l_C1_bottom lab=x}
C {sg13g2_pr/rhigh.sym} 1680 -220 0 0 {name=RZ
w=0.5e-6
l=13.4e-6
model=rhigh
body=vss
b=0
m=1
spiceprefix=X
}
N 1680 -250 1680 -280 {lab=x}
C {lab_pin.sym} 1680 -280 0 1 {name=l_RZ_p lab=x}
N 1680 -190 1680 -160 {lab=xz}
C {lab_pin.sym} 1680 -160 0 1 {name=l_RZ_m lab=xz}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -440 0 0 {name=CZ
w=20u
l=5u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 440 -410 440 -380 {lab=vdd}
C {lab_pin.sym} 440 -380 0 1 {name=l_CZ_d lab=vdd}
N 400 -440 340 -440 {lab=xz}
C {lab_pin.sym} 340 -440 0 0 {name=l_CZ_g lab=xz}
N 440 -470 440 -500 {lab=vdd}
C {lab_pin.sym} 440 -500 0 1 {name=l_CZ_s lab=vdd}
N 440 -440 570 -440 {lab=vdd}
C {lab_pin.sym} 570 -440 0 1 {name=l_CZ_b lab=vdd}
