* fvf_follower with the replica level shift, the netlist of runs/levelshift_sky130.spice with its level-shift
* resistor under the name RD, which it takes the place of; typed out for the layout of the level shift
.subckt fvf_follower vdd vss in out ibias
*.PININFO vdd:B vss:B in:I out:O ibias:I
XM1 m1d g out in sky130_fd_pr__pfet_01v8_lvt L=2 W=40 nf=8 m=1
XM2 m2d g out out sky130_fd_pr__pfet_01v8_lvt L=2 W=40 nf=8 m=1
XM15 g g out out sky130_fd_pr__pfet_01v8_lvt L=2 W=5 nf=1 m=1
XM1C x vcp m1d out sky130_fd_pr__pfet_01v8_lvt L=0.99 W=145 nf=29 m=1
XM2C vcp vcp m2d out sky130_fd_pr__pfet_01v8_lvt L=0.99 W=145 nf=29 m=1
XM3 out x vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=5 nf=1 m=1
XM4 n4 n4 vss vss sky130_fd_pr__nfet_01v8_lvt L=5.57 W=40 nf=8 m=1
XM6 x ibias n4 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=160 nf=32 m=1
XM5 n5 n7 vss vss sky130_fd_pr__nfet_01v8_lvt L=5.57 W=20 nf=4 m=1
XM5C vcp vbn n5 vss sky130_fd_pr__nfet_01v8_lvt L=0.51 W=60 nf=12 m=1
XM7 n7 n7 vss vss sky130_fd_pr__nfet_01v8_lvt L=5.57 W=40 nf=8 m=1
XM8 ibias ibias n7 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=150 nf=30 m=1
XM11 vp n7 vss vss sky130_fd_pr__nfet_01v8_lvt L=4.48 W=20 nf=4 m=1
XM12 vcp n7 vss vss sky130_fd_pr__nfet_01v8_lvt L=5.57 W=20 nf=4 m=1
XM16 vcp n7 vss vss sky130_fd_pr__nfet_01v8_lvt L=5.57 W=5.36 nf=1 m=1
XM14 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=7.98 W=5 nf=1 m=1
XM10 vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.95 W=5 nf=1 m=1
XM13 vbn vp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1.66 W=5 nf=1 m=1
XM9 out vpa vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.94 W=40 nf=8 m=1
XMR vpa vss vp vp sky130_fd_pr__pfet_01v8_lvt L=19.96 W=0.42 nf=1 m=1
XCZ vdd xz vdd vdd sky130_fd_pr__pfet_01v8_lvt L=12.77 W=15 nf=3 m=1
XRD g vcp vss sky130_fd_pr__res_high_po_0p35 L=50 mult=1 m=1
XRZ x xz vss sky130_fd_pr__res_high_po_0p35 L=37.2 mult=1 m=1
XC1 vpa x sky130_fd_pr__cap_mim_m3_1 W=13.8 L=13.8 m=1
.ends
