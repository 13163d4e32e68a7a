* a bench that solves the operating point and prints no figure
vsup vdd 0 {vdd}
vin in 0 {vin_mid}
iref vdd ibias {ibias}
x1 vdd 0 in out ibias fvf_follower
cl out 0 {cload}

.control
op
echo the operating point is solved
.endc
.end
