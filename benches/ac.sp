* fvf_follower gain, bandwidth, peaking and output resistance
vsup vdd 0 {vdd}
vin in 0 {vin_mid} ac 1
iref vdd ibias {ibias}
itest 0 out dc 0 ac 0
x1 vdd 0 in out ibias fvf_follower
cl out 0 {cload}
.csparam fgain = {gain_freq}
.csparam frout = {rout_freq}

.control
* ngspice 45 falls back on a transient from zero when an operating point fails and reports that
* state as converged, so switch the fallback off and keep its default first iteration, gmin
* stepping and source stepping in the first three arguments
optran 1 1 1 0 1u 0

* voltage gain from in to out
ac dec 50 100 1e9
if $sim_status = 0
  let mag = abs(v(out))
else
  echo "the ac operating point failed, so the ac bench prints no figures"
  quit 1
end
meas ac gain find mag at=$&fgain
let flat = gain
meas ac top max mag
let peaking_db = 20 * log10(top / gain)
let corner = gain / sqrt(2)
meas ac bw_hz when mag=corner fall=1
let bw_mhz = bw_hz / 1e6
print gain peaking_db bw_mhz

* output impedance with the input held
alter vin ac = 0
alter itest ac = 1
ac dec 10 1e3 1e7
if $sim_status = 0
  let zout = abs(v(out))
else
  echo "the output impedance run failed, so the ac bench prints no figures"
  quit 1
end
meas ac rout_ohm find zout at=$&frout
print rout_ohm
.endc
.end
