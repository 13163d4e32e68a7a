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
* ngspice 45 falls back on a transient from zero when an operating point fails and reports that
* state as converged, so switch the fallback off and keep its default first iteration, gmin
* stepping and source stepping in the first three arguments
optran 1 1 1 0 1u 0

op
if $sim_status = 0
  let offset = v(out) - v(in)
  set offset = "$&offset"
else
  echo "the operating point at mid-input failed, so the mc bench prints no figures"
  quit 1
end

ac lin 1 $&fgain $&fgain
if $sim_status = 0
  let gain = abs(v(out))
  set gain = "$&gain"
else
  echo "the gain run failed, so the mc bench prints no figures"
  quit 1
end

alter vin ac = 0
alter itest ac = 1
ac lin 1 $&frout $&frout
if $sim_status = 0
  let rout_ohm = abs(v(out))
else
  echo "the output resistance run failed, so the mc bench prints no figures"
  quit 1
end
let gain = $gain
let offset_mv = 1000 * $offset
let pass = (gain ge min_gain) * (rout_ohm le max_rout) * (abs(offset_mv) le 1000 * max_offset)
print gain rout_ohm offset_mv pass
.endc
.end
