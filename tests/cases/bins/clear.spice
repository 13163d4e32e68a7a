** written for the bin tests: every length and finger width exactly 10 nm or more from its edges
.subckt fvf_follower vdd vss in out ibias
XM6 x vb6 n4 vss sky130_fd_pr__nfet_01v8_lvt L=0.51 W=5.5 nf=1 m=1
XM5 m1d vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.49 W=4.99 nf=1 m=1
XM1 m1d g out in sky130_fd_pr__pfet_01v8_lvt L=0.51 W=44 nf=8 m=1
XRD g vcp vss sky130_fd_pr__res_high_po_0p35 L=33 mult=1 m=1
.ends
