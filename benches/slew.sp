* fvf_follower slew on each edge, and settling after each edge
vsup vdd 0 {vdd}
vin in 0 pulse({vin_mid - vstep/2} {vin_mid + vstep/2} 1u 1n 1n 4u 10u)
iref vdd ibias {ibias}
x1 vdd 0 in out ibias fvf_follower
cl out 0 {cload}
.csparam step = {vstep}
.csparam low = {vin_mid - vstep/2}
* a source on a node of its own places time points at 4 us and 8 us, because max and min read no
* value between time points and a slow tail is furthest from its level where a window starts
vmark mark 0 pwl(0 0 4u 0 8u 0)
* trtol is held at 0.01, since ngspice's default of 7 lets the steps across an edge grow to several
* ns and moves the slew rates by up to 11 %, and it is set here because lofvf's evaluator does not
* apply an option command of the control section
.option trtol=0.01

.control
* ngspice 45 falls back on a transient from zero when an operating point fails and reports that
* state as converged, so switch the fallback off and keep its default first iteration, gmin
* stepping and source stepping in the first three arguments
optran 1 1 1 0 1u 0

* output levels held at each input level
op
if $sim_status = 0
  let level = v(out)
  set out_low = "$&level"
else
  echo "the operating point at the low input level failed, so the slew bench prints no figures"
  quit 1
end
alter vin dc = $&low + $&step
op
if $sim_status = 0
  let level = v(out)
  set out_high = "$&level"
else
  echo "the operating point at the high input level failed, so the slew bench prints no figures"
  quit 1
end
alter vin dc = $&low

* a largest step of 50 ns leaves 20 points in each settling window
tran 0.5n 9u 0 50n
if $sim_status = 0
  let out_low = $out_low
  let out_high = $out_high
else
  echo "the transient failed, so the slew bench prints no figures"
  quit 1
end
let span = out_high - out_low
let v20 = out_low + 0.2 * span
let v80 = out_low + 0.8 * span
meas tran t20r when v(out)=v20 rise=1
meas tran t80r when v(out)=v80 rise=1
meas tran t80f when v(out)=v80 fall=1 from=5u
meas tran t20f when v(out)=v20 fall=1 from=5u
let sr_rise = 0.6 * span / (t80r - t20r) / 1e6
let sr_fall = 0.6 * span / (t20f - t80f) / 1e6

* the output must come back to its held level and stay there
meas tran high_max max v(out) from=4u to=5u
meas tran high_min min v(out) from=4u to=5u
meas tran low_max max v(out) from=8u to=9u
meas tran low_min min v(out) from=8u to=9u
let dev_high = max(abs(high_max - out_high), abs(high_min - out_high))
let dev_low = max(abs(low_max - out_low), abs(low_min - out_low))
let settle_mv = 1000 * max(dev_high, dev_low)
print sr_rise sr_fall settle_mv
.endc
.end
