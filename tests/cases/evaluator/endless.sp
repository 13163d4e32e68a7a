* a bench whose control loop never ends
vsup vdd 0 {vdd}
vin in 0 {vin_mid}
iref vdd ibias {ibias}
x1 vdd 0 in out ibias fvf_follower
cl out 0 {cload}

.control
op
let k = 0
while k < 1
  let k = 0
end
.endc
.end
