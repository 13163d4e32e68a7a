* a bench that prints a figure with no number
vsup vdd 0 {vdd}
vin in 0 {vin_mid}
iref vdd ibias {ibias}
x1 vdd 0 in out ibias fvf_follower
cl out 0 {cload}

.control
op
let offset_mv = (v(out) - v(in)) * 1000
print offset_mv
echo gain = nan
.endc
.end
