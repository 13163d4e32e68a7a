* a netlist that holds another cell only
.subckt fvf_other vdd vss in out ibias
XM3 out in vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2
.ends
