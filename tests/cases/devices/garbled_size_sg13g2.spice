** a resistor whose width is no number
.subckt fvf_follower vdd vss in out ibias
XRD g vcp vss rppd w=wide l=140e-6 m=1 b=0
.ends
