* a bench that quits with status 1 after a solved operating point, as the project's benches do on a failure
vsup vdd 0 {vdd}
vin in 0 {vin_mid}
iref vdd ibias {ibias}
x1 vdd 0 in out ibias fvf_follower
cl out 0 {cload}

.control
op
let offset_mv = (v(out) - v(in)) * 1000
print offset_mv
quit 1
.endc
.end
