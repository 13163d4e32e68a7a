v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by make_schematic.py from the sizes of design/sky130/sizes.toml.
Change that and rerun the script rather than editing this view.} -480 -600 0 0 0.4 0.4 {}
C {iopin.sym} -400 -440 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p_vss lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p_in lab=in}
C {opin.sym} -400 -260 0 0 {name=p_out lab=out}
C {ipin.sym} -400 -200 0 0 {name=p_ibias lab=ibias}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1
W=77
L=2.5
nf=14
mult=1
model=pfet_01v8_lvt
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 0 0 0 {name=M2
W=77
L=2.5
nf=14
mult=1
model=pfet_01v8_lvt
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 0 0 0 {name=M15
W=11
L=2.5
nf=2
mult=1
model=pfet_01v8_lvt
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -220 0 0 {name=M1C
W=137.5
L=1.06
nf=25
mult=1
model=pfet_01v8_lvt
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -220 0 0 {name=M2C
W=137.5
L=1.06
nf=25
mult=1
model=pfet_01v8_lvt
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
C {sky130_fd_pr/nfet_01v8.sym} 1680 440 0 0 {name=M3
W=11
L=0.31
nf=2
mult=1
model=nfet_01v8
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 440 0 0 {name=M4
W=44
L=3.81
nf=8
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 20 410 20 380 {lab=n4}
C {lab_pin.sym} 20 380 0 1 {name=l_M4_d lab=n4}
N -20 440 -80 440 {lab=n4}
C {lab_pin.sym} -80 440 0 0 {name=l_M4_g lab=n4}
N 20 470 20 500 {lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l_M4_s lab=vss}
N 20 440 150 440 {lab=vss}
C {lab_pin.sym} 150 440 0 1 {name=l_M4_b lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 220 0 0 {name=M6
W=176
L=0.55
nf=32
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 20 190 20 160 {lab=x}
C {lab_pin.sym} 20 160 0 1 {name=l_M6_d lab=x}
N -20 220 -80 220 {lab=ibias}
C {lab_pin.sym} -80 220 0 0 {name=l_M6_g lab=ibias}
N 20 250 20 280 {lab=n4}
C {lab_pin.sym} 20 280 0 1 {name=l_M6_s lab=n4}
N 20 220 150 220 {lab=vss}
C {lab_pin.sym} 150 220 0 1 {name=l_M6_b lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 440 0 0 {name=M5
W=22
L=3.81
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 440 410 440 380 {lab=n5}
C {lab_pin.sym} 440 380 0 1 {name=l_M5_d lab=n5}
N 400 440 340 440 {lab=n7}
C {lab_pin.sym} 340 440 0 0 {name=l_M5_g lab=n7}
N 440 470 440 500 {lab=vss}
C {lab_pin.sym} 440 500 0 1 {name=l_M5_s lab=vss}
N 440 440 570 440 {lab=vss}
C {lab_pin.sym} 570 440 0 1 {name=l_M5_b lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 220 0 0 {name=M5C
W=55
L=0.57
nf=10
mult=1
model=nfet_01v8_lvt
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 440 0 0 {name=M7
W=44
L=3.81
nf=8
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 1280 410 1280 380 {lab=n7}
C {lab_pin.sym} 1280 380 0 1 {name=l_M7_d lab=n7}
N 1240 440 1180 440 {lab=n7}
C {lab_pin.sym} 1180 440 0 0 {name=l_M7_g lab=n7}
N 1280 470 1280 500 {lab=vss}
C {lab_pin.sym} 1280 500 0 1 {name=l_M7_s lab=vss}
N 1280 440 1410 440 {lab=vss}
C {lab_pin.sym} 1410 440 0 1 {name=l_M7_b lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 220 0 0 {name=M8
W=176
L=0.56
nf=32
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 1280 190 1280 160 {lab=ibias}
C {lab_pin.sym} 1280 160 0 1 {name=l_M8_d lab=ibias}
N 1240 220 1180 220 {lab=ibias}
C {lab_pin.sym} 1180 220 0 0 {name=l_M8_g lab=ibias}
N 1280 250 1280 280 {lab=n7}
C {lab_pin.sym} 1280 280 0 1 {name=l_M8_s lab=n7}
N 1280 220 1410 220 {lab=vss}
C {lab_pin.sym} 1410 220 0 1 {name=l_M8_b lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 440 0 0 {name=M11
W=22
L=4.07
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 2120 410 2120 380 {lab=vp}
C {lab_pin.sym} 2120 380 0 1 {name=l_M11_d lab=vp}
N 2080 440 2020 440 {lab=n7}
C {lab_pin.sym} 2020 440 0 0 {name=l_M11_g lab=n7}
N 2120 470 2120 500 {lab=vss}
C {lab_pin.sym} 2120 500 0 1 {name=l_M11_s lab=vss}
N 2120 440 2250 440 {lab=vss}
C {lab_pin.sym} 2250 440 0 1 {name=l_M11_b lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 440 0 0 {name=M12
W=22
L=3.81
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 860 410 860 380 {lab=vcp}
C {lab_pin.sym} 860 380 0 1 {name=l_M12_d lab=vcp}
N 820 440 760 440 {lab=n7}
C {lab_pin.sym} 760 440 0 0 {name=l_M12_g lab=n7}
N 860 470 860 500 {lab=vss}
C {lab_pin.sym} 860 500 0 1 {name=l_M12_s lab=vss}
N 860 440 990 440 {lab=vss}
C {lab_pin.sym} 990 440 0 1 {name=l_M12_b lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 220 0 0 {name=M16
W=5.5
L=3.55
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 860 190 860 160 {lab=vcp}
C {lab_pin.sym} 860 160 0 1 {name=l_M16_d lab=vcp}
N 820 220 760 220 {lab=n7}
C {lab_pin.sym} 760 220 0 0 {name=l_M16_g lab=n7}
N 860 250 860 280 {lab=vss}
C {lab_pin.sym} 860 280 0 1 {name=l_M16_s lab=vss}
N 860 220 990 220 {lab=vss}
C {lab_pin.sym} 990 220 0 1 {name=l_M16_b lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 440 0 0 {name=M14
W=5.5
L=5.53
nf=1
mult=1
model=nfet_01v8_lvt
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -440 0 0 {name=M10
W=5.5
L=0.93
nf=1
mult=1
model=pfet_01v8_lvt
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 -440 0 0 {name=M13
W=5.5
L=2.23
nf=1
mult=1
model=pfet_01v8_lvt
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -440 0 0 {name=M9
W=55
L=1.02
nf=10
mult=1
model=pfet_01v8_lvt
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -440 0 0 {name=MR
W=0.45
L=19.84
nf=1
mult=1
model=pfet_01v8_lvt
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -440 0 0 {name=CZ
W=38.5
L=13.02
nf=7
mult=1
model=pfet_01v8_lvt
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
C {sky130_fd_pr/res_high_po_0p35.sym} 840 -220 0 0 {name=RD
L=59.6
model=res_high_po_0p35
mult=1
spiceprefix=X
}
N 840 -250 840 -280 {lab=vcp}
C {lab_pin.sym} 840 -280 0 1 {name=l_RD_p lab=vcp}
N 840 -190 840 -160 {lab=g}
C {lab_pin.sym} 840 -160 0 1 {name=l_RD_m lab=g}
N 820 -220 760 -220 {lab=vss}
C {lab_pin.sym} 760 -220 0 0 {name=l_RD_b lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1260 -220 0 0 {name=RZ
L=14.6
model=res_high_po_0p35
mult=1
spiceprefix=X
}
N 1260 -250 1260 -280 {lab=xz}
C {lab_pin.sym} 1260 -280 0 1 {name=l_RZ_p lab=xz}
N 1260 -190 1260 -160 {lab=x}
C {lab_pin.sym} 1260 -160 0 1 {name=l_RZ_m lab=x}
N 1240 -220 1180 -220 {lab=vss}
C {lab_pin.sym} 1180 -220 0 0 {name=l_RZ_b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -440 0 0 {name=C1
model=cap_mim_m3_1
W=16.9
L=16.9
MF=1
spiceprefix=X
}
N 840 -470 840 -500 {lab=vpa}
C {lab_pin.sym} 840 -500 0 1 {name=l_C1_top lab=vpa}
N 840 -410 840 -380 {lab=x}
C {lab_pin.sym} 840 -380 0 1 {name=l_C1_bottom lab=x}
