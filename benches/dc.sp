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

* both sweeps start at mid-input and walk outwards, so every point starts from a solved neighbour
dc vin $mid $supply 0.005
if $sim_status = 0
  set rising = $curplot
else
  echo "the rising dc sweep failed, so the dc bench prints no figures"
  quit 1
end
dc vin $mid 0 -0.005
if $sim_status = 0
  set falling = $curplot
else
  echo "the falling dc sweep failed, so the dc bench prints no figures"
  quit 1
end

* widest input span with slope >= 0.9 and |out - in| <= 25 mV
* one transfer over rising input, the falling sweep read backwards, mid-input once
let n_rise = length({$rising}.in)
let n_fall = length({$falling}.in)
let points = n_fall + n_rise - 1
let segments = points - 1
let joined_in = vector(points)
let joined_out = vector(points)
let k = 0
repeat $&n_fall
  let joined_in[k] = {$falling}.in[n_fall - 1 - k]
  let joined_out[k] = {$falling}.out[n_fall - 1 - k]
  let k = k + 1
end
let k = 1
let rest = n_rise - 1
repeat $&rest
  let joined_in[n_fall - 1 + k] = {$rising}.in[k]
  let joined_out[n_fall - 1 + k] = {$rising}.out[k]
  let k = k + 1
end

* forward difference per segment
let width = joined_in[1, points - 1] - joined_in[0, points - 2]
let slope = (joined_out[1, points - 1] - joined_out[0, points - 2]) / width
let centre = (joined_in[1, points - 1] + joined_in[0, points - 2]) / 2
let deviation = joined_out - joined_in
let steep = slope ge 0.9
let close = abs(deviation) le 0.025

* part of each segment with slope >= 0.9
let slope_from = joined_in[0, points - 2]
let slope_to = joined_in[1, points - 1]
let slope_part = steep

* where the slope crosses 0.9 between segment p and segment q, place the crossing by a kink inside q
* or by a slope that changes linearly between the segment centres, whichever agrees better with the
* slopes further out
let b = 1
let inner = segments - 1
repeat $&inner
  if steep[b - 1] ne steep[b]
    if steep[b - 1] > 0
      let p = b - 1
      let q = b
      let d = 1
    else
      let p = b
      let q = b - 1
      let d = -1
    end
    let xb = joined_in[b]
    let sp = slope[p]
    let sq = slope[q]
    let spp = slope[max(min(p - d, segments - 1), 0)]
    let sqq = slope[max(min(q + d, segments - 1), 0)]
    let sqqq = slope[max(min(q + 2 * d, segments - 1), 0)]

    let cross = centre[p] + (centre[q] - centre[p]) * (sp - 0.9) / (sp - sq)
    let fit = abs(spp - 2 * sp + sq) + abs(sp - 2 * sq + sqq)
    if sp > sqq
      let share = max(min((sq - sqq) / (sp - sqq), 1), 0)
      let misfit = abs(sp - spp) + abs(sqq - sqqq)
      if misfit < fit
        let cross = xb + d * share * width[q]
        let fit = misfit
      end
    end

    if d * (cross - xb) le 0
      if d > 0
        let slope_to[p] = min(slope_to[p], cross)
      else
        let slope_from[p] = max(slope_from[p], cross)
      end
    else
      if (slope_part[q] eq 0) or (abs(cross - xb) > slope_to[q] - slope_from[q])
        let slope_part[q] = 1
        if d > 0
          let slope_from[q] = xb
          let slope_to[q] = cross
        else
          let slope_from[q] = cross
          let slope_to[q] = xb
        end
      end
    end
  end
  let b = b + 1
end

* part of each segment with |out - in| <= 25 mV, the deviation taken as linear inside it
let error_from = joined_in[0, points - 2]
let error_to = joined_in[1, points - 1]
let error_part = steep * 0 + 1
let j = 0
repeat $&segments
  if (close[j] eq 0) or (close[j + 1] eq 0)
    let low = deviation[j]
    let high = deviation[j + 1]
    if ((low > 0.025) and (high > 0.025)) or ((low < -0.025) and (high < -0.025))
      let error_part[j] = 0
    else
      let below = (-0.025 - low) / (high - low)
      let above = (0.025 - low) / (high - low)
      let first = max(min(below, above), 0)
      let last = min(max(below, above), 1)
      let error_from[j] = joined_in[j] + first * width[j]
      if last < 1
        let error_to[j] = joined_in[j] + last * width[j]
      end
    end
  end
  let j = j + 1
end

* widest run of touching parts
let best = 0
let start = 0
let open = 0
let j = 0
repeat $&segments
  let lo = max(slope_from[j], error_from[j])
  let hi = min(slope_to[j], error_to[j])
  if slope_part[j] * error_part[j] * (lo le hi)
    if (open eq 0) or (lo ne joined_in[j])
      let start = lo
    end
    let best = max(best, hi - start)
    let open = hi eq joined_in[j + 1]
  else
    let open = 0
  end
  let j = j + 1
end

let input_range_pct = 100 * best / $supply
let offset_mv = {$operating}.offset_mv
let iq_ua = {$operating}.iq_ua
print offset_mv iq_ua input_range_pct
.endc
.end
