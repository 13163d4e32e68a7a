** written for the bin tests: a resistor and a capacitor, no MOS device
.subckt fvf_follower vdd vss in out ibias
XRD g vcp vss sky130_fd_pr__res_high_po_0p35 L=33 mult=1 m=1
XC1 vpa x sky130_fd_pr__cap_mim_m3_1 W=15 L=15 m=1
.ends
