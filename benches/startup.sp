* fvf_follower start-up on a supply ramp
vsup vdd 0 pwl(0 0 10u {vdd})
vin in 0 pwl(0 0 10u {vin_mid})
iref vdd ibias pwl(0 0 2u {ibias})
x1 vdd 0 in out ibias fvf_follower
cl out 0 {cload}

.control
* every node starts at zero, as after power-on
* a largest step of 100 ns leaves 20 points in each average
tran 5n 30u 0 100n uic
meas tran out_end avg v(out) from=28u to=30u
meas tran in_end avg v(in) from=28u to=30u
meas tran supply_ua avg i(vsup) from=28u to=30u
let startup_mv = 1000 * abs(out_end - in_end)
let startup_iq_ua = -1e6 * supply_ua
print startup_mv startup_iq_ua
.endc
.end
