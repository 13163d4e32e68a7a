* fvf_follower mismatch sample at mid-input
vsup vdd 0 {vdd}
vin in 0 {vin_mid} ac 1
iref vdd ibias {ibias}
itest 0 out dc 0 ac 0
x1 vdd 0 in out ibias fvf_follower
cl out 0 {cload}
.csparam fgain = {gain_freq}
.csparam frout = {rout_freq}
.csparam min_gain = {pass_gain}
.csparam max_rout = {pass_rout}
.csparam max_offset = {pass_offset}

.control
op
let offset = v(out) - v(in)
set offset = "$&offset"

ac lin 1 $&fgain $&fgain
let gain = abs(v(out))
set gain = "$&gain"

alter vin ac = 0
alter itest ac = 1
ac lin 1 $&frout $&frout
let rout_ohm = abs(v(out))
let gain = $gain
let offset_mv = 1000 * $offset
let pass = (gain ge min_gain) * (rout_ohm le max_rout) * (abs(offset_mv) le 1000 * max_offset)
print gain rout_ohm offset_mv pass
.endc
.end
