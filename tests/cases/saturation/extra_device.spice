* the follower's devices and one more with no role
.subckt fvf_follower vdd vss in out ibias
XM1 m1d g out in sky130_fd_pr__pfet_01v8_lvt L=2 W=80 nf=16
XM2 m2d g out out sky130_fd_pr__pfet_01v8_lvt L=2 W=80 nf=16
XM1C x vcp m1d out sky130_fd_pr__pfet_01v8_lvt L=1 W=40 nf=8
XM2C g vcp m2d out sky130_fd_pr__pfet_01v8_lvt L=1 W=40 nf=8
XM3 out x vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2
XM4 n4 n4 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=41.6 nf=8
XM6 x ibias n4 vss sky130_fd_pr__nfet_01v8_lvt L=2 W=80 nf=16
XM5 n5 n7 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=20 nf=4
XM5C g vbn n5 vss sky130_fd_pr__nfet_01v8_lvt L=2 W=40 nf=8
XM7 n7 n7 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=40 nf=8
XM8 ibias ibias n7 vss sky130_fd_pr__nfet_01v8_lvt L=2 W=80 nf=16
XM11 vp n7 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=20 nf=4
XM12 vcp n7 vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=20 nf=4
XM14 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=1 nf=1
XM10 vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1
XM13 vbn vp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2.5 nf=1
XM9 out vpa vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=40 nf=8
XMR vpa vss vp vp sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XCZ vdd xz vdd vdd sky130_fd_pr__pfet_01v8_lvt L=9 W=20 nf=4
XM99 n99 x vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1
.ends
