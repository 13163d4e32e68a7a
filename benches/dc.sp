* fvf_follower dc transfer, offset and quiescent current
vsup vdd 0 {vdd}
vin in 0 {vin_mid}
iref vdd ibias {ibias}
x1 vdd 0 in out ibias fvf_follower
cl out 0 {cload}

.control
* ngspice 45 falls back on a transient from zero when an operating point fails and reports that
* state as converged, so switch the fallback off and keep its default first iteration, gmin
* stepping and source stepping in the first three arguments
optran 1 1 1 0 1u 0

op
if $sim_status = 0
  set operating = $curplot
  let offset_mv = (v(out) - v(in)) * 1000
  let iq_ua = -i(vsup) * 1e6
  let supply = v(vdd)
  set supply = "$&supply"
  let mid = v(in)
  set mid = "$&mid"
else
  echo "the operating point at mid-input failed, so the dc bench prints no figures"
  quit 1
end

* widest input span with slope >= 0.9 and |out - in| <= 25 mV
* both sweeps start at mid-input and walk outwards, so every point starts from a solved neighbour
dc vin $mid $supply 0.005
if $sim_status = 0
  let good = (deriv(out) ge 0.9) * (abs(out - in) le 0.025)
else
  echo "the rising dc sweep failed, so the dc bench prints no figures"
  quit 1
end
dc vin $mid 0 -0.005
if $sim_status = 0
  let good = (deriv(out) ge 0.9) * (abs(out - in) le 0.025)
else
  echo "the falling dc sweep failed, so the dc bench prints no figures"
  quit 1
end

let n_up = length(dc1.good)
let n_down = length(good)

* longest run over the input from 0 to the supply: the falling sweep read backwards, then the rising one
let run = 0
let best = 0
let k = n_down - 1
repeat $&n_down
  if good[k] > 0
    let run = run + 1
  else
    let run = 0
  end
  let best = max(best, run)
  let k = k - 1
end
let k = 1
let rest = n_up - 1
repeat $&rest
  if dc1.good[k] > 0
    let run = run + 1
  else
    let run = 0
  end
  let best = max(best, run)
  let k = k + 1
end
let input_range_pct = 100 * 0.005 * max(best - 1, 0) / $supply
let offset_mv = {$operating}.offset_mv
let iq_ua = {$operating}.iq_ua
print offset_mv iq_ua input_range_pct
.endc
.end
