# Sizing run size_sky130_seed7_200

This record is written by `lofvf size specs/fvf_follower.toml --kit sky130 --vdd 1.8 --vdd-low 1.6 --jobs 8`. The refinement used seed 7 and 200 of its 200 evaluations, with 8 simulations at once on a machine of 8 cores. Once every binding and stretch item held, it lowered the objective, the quiescent current at its worst corner.

| stage | seconds |
|---|---|
| hand start | 6.3 |
| schematic's own sizes | 12.6 |
| first point | 7.5 |
| refinement | 1246.2 |
| confirmation | 9.6 |

## Start

The first point comes from `lofvf.hand`, not from the schematic's own sizes. Its hand figures are worked at tt_low, and the simulated ones span every corner of the configuration.

| row | hand | simulated at tt_low | hand against it | simulated, least | simulated, most | working |
|---|---|---|---|---|---|---|
| gain (V/V) | 0.9727 | 0.9669 | +1%, within 25% | 0.9618 | 0.971 | gmb1 / (gmb1 + gds12 + G5) = 30.34 / (30.34 + 0.767 + 83.32n) uS |
| rout (ohm) | 205.2 | 179 | +15%, within 25% | 94.33 | 281.3 | 1 / (gmb1 gm3 |Zx|), gm3 = 511 uS, |Zx| = 314 kohm |
| bw (MHz) | 19.51 | 24.61 | -21%, within 25% | 15.73 | 35.37 | closed loop gmb1 Zx (gm3 + gm9 C1 / (C1 + cgg9)) / (s CL), fc = 12.1 MHz, poles 52.9 MHz at x and 53.4 MHz at M1C's source |
| peaking (dB) | 1.434 | 0.5523 | +160%, outside 25%: the hand loop's largest rise sits at 5.9 MHz, between the zero of RZ and CZ (3.0 MHz) and the crossover, so it comes from that pole-zero pair, which no AC run of Zx has checked; the cause of the difference is not found | 0.5297 | 1.138 | the same closed loop's largest rise, at 5.94 MHz; damping 1.04 from the x pole alone |
| sr_rise (V/us) | 8.728 | 10.72 | -19%, within 25% | 8.172 | 14.31 | class-AB peak (I9,peak - I1 - I2 - I15) / CL, I9,peak = 65.2 uA at VSG9 + 33 mV; class-A floor 5.69 V/us |
| sr_fall (V/us) | 16.15 | 25 | -35%, outside 25%: the falling edge is large-signal: x rises until M3 sinks the load's current, past the linear loop's drive, and the hand bandwidth under which the step response is taken runs low | 15.37 | 38.21 | class AB, so the small-signal edge: 0.6 vstep over the 20 to 80 % time of the closed loop's step response |
| iq (uA) | 67.5 | 68.89 | -2%, within 25% | 66.51 | 72.42 | ibias + I10 + I13 + I9 = 10.0 + 5.0 + 2.50 + 50.0 |
| offset (mV) | 5.564 | -1.475 | +477%, outside 25%: the hand figure is the mismatch sigma and the simulated one the systematic offset alone, so they are not compared; the mismatch estimate of lofvf.mismatch, not this figure, is set against the kit's samples | -10.42 | 5.179 | mismatch sigma: pair 4.44 mV, sinks 3.35 mV, against 10.7 mV total |

## Rows at their worst corner

| row | sized: corner | sized: value | sized: margin | schematic's own sizes: corner | value | margin |
|---|---|---|---|---|---|---|
| gain | fs | 0.958 | +0.044 | fs_hot | 0.9464 | +0.052 |
| rout | ff_hot | 376 | +0.048 | fs_hot | 379 | +0.242 |
| bw | ff_hot | 12.08 | +0.008 | ff_hot | 17.47 | +0.747 |
| peaking | ff_hot | 0.9615 | +0.480 | ss_cold | 2.202 | +0.266 |
| sr_rise | ff_hot | 6.869 | +0.174 | fs_hot | 8.899 | +0.780 |
| sr_fall | ff_hot | 11.87 | +1.175 | fs_hot | 14.82 | +1.963 |
| iq | fs_hot | 62.69 | +0.166 | fs_hot | 65.34 | +0.183 |
| offset | ss_cold | 12.77 | +0.089 | ss_cold | 14.51 | +0.420 |
| settle | ss_cold | 0.197 | +0.761 | ss_cold | 0.261 | +0.948 |
| startup | ss_cold | 12.72 | +0.291 | ss_cold | 14.31 | +0.428 |
| startup_iq | fs_hot | 62.69 | +0.166 | fs_hot | 65.34 | +0.183 |
| saturation M1 | ff_hot | 0.1771 | +0.124 | not judged |  |  |
| saturation M2 | ff_hot | 0.1745 | +0.107 | not judged |  |  |
| saturation M15 | ff_hot | 0.3174 | +1.010 | not judged |  |  |
| saturation M1C | fs | 0.2515 | +1.010 | not judged |  |  |
| saturation M2C | ff_hot | 0.2278 | +0.606 | not judged |  |  |
| saturation M3 | ss_hot | 1.125 | +10.236 | not judged |  |  |
| saturation M4 | ff_hot | 0.422 | +2.843 | not judged |  |  |
| saturation M6 | ss_hot | 0.1808 | +0.602 | not judged |  |  |
| saturation M5 | ss_cold | 0.06947 | +0.024 | not judged |  |  |
| saturation M5C | ss_cold | 0.2244 | +1.606 | not judged |  |  |
| saturation M7 | ff_hot | 0.424 | +2.820 | not judged |  |  |
| saturation M8 | ff_hot | 0.3773 | +5.060 | not judged |  |  |
| saturation M11 | ss_hot | 1.046 | +8.281 | not judged |  |  |
| saturation M12 | sf | 0.3524 | +3.096 | not judged |  |  |
| saturation M16 | sf | 0.3524 | +3.116 | not judged |  |  |
| saturation M14 | ff_hot | 0.4773 | +2.215 | not judged |  |  |
| saturation M10 | ff_hot | 0.3952 | +0.765 | not judged |  |  |
| saturation M13 | ff_hot | 1.123 | +4.293 | not judged |  |  |
| saturation M9 | ff_hot | 0.4802 | +1.188 | not judged |  |  |
| inversion CZ | ss_cold | 0.1935 | +0.935 | not judged |  |  |
| window MR | ff_cold | 7.496e+05 | +0.499 | not judged |  |  |
| yield | sf | 0.9994 | +0.020 | not judged |  |  |
| yield_fs_hot | fs_hot | 1 | +0.021 | not judged |  |  |

The schematic's own sizes are judged on the rows alone, without the role and yield constraints.

## Stretch items

Role margins at a corner that the lock does not give, and stretch yield rows, weigh only once every binding item is met, and they decide nothing about write-back.

| item | corner | value | margin |
|---|---|---|---|
| saturation M1 | fs_hot | 0.1856 | +0.139 |
| saturation M2 | fs_hot | 0.1816 | +0.112 |
| saturation M15 | fs_hot | 0.2609 | +0.593 |
| saturation M1C | fs_hot | 0.2716 | +0.885 |
| saturation M2C | fs_hot | 0.1731 | +0.184 |
| saturation M3 | fs_hot | 1.118 | +10.115 |
| saturation M4 | fs_hot | 0.4687 | +3.258 |
| saturation M6 | fs_hot | 0.1919 | +0.703 |
| saturation M5 | fs_hot | 0.126 | +0.129 |
| saturation M5C | fs_hot | 0.6372 | +4.711 |
| saturation M7 | fs_hot | 0.4713 | +3.222 |
| saturation M8 | fs_hot | 0.4414 | +6.047 |
| saturation M11 | fs_hot | 1.255 | +10.184 |
| saturation M12 | fs_hot | 0.7632 | +5.840 |
| saturation M16 | fs_hot | 0.7632 | +5.915 |
| saturation M14 | fs_hot | 0.5267 | +2.502 |
| saturation M10 | fs_hot | 0.3442 | +0.455 |
| saturation M13 | fs_hot | 1.073 | +3.816 |
| saturation M9 | fs_hot | 0.4817 | +1.080 |
| inversion CZ | fs_hot | 0.836 | +7.360 |
| window MR | fs_hot | 9.135e+05 | +0.827 |

## Quiescent current and area

| design | iq, worst corner (uA) | summed W L of transistors and C1 (um2) |
|---|---|---|
| sized | 62.7 | 2446 |
| schematic's own sizes | 65.3 | 2088 |

The input range of the finalist, a stretch row that the sizing does not judge, is 31.8 % of the supply at its least (fs_hot) and 44.1 % at its most.

## Yield: estimate and confirmation

| corner | row | estimated share | confirmed passes | samples | offset sigma, estimated (mV) | offset sigma of the samples (mV) |
|---|---|---|---|---|---|---|
| tt_low | yield | 1.000 | 40 | 40 | 5.37 | 5.68 |
| ss_hot | yield | 1.000 | 40 | 40 | 5.09 | 5.46 |
| ff_hot | yield | 1.000 | 40 | 40 | 5.39 | 5.71 |
| sf | yield | 0.999 | 40 | 40 | 5.14 | 5.51 |
| fs | yield | 1.000 | 40 | 40 | 5.65 | 5.90 |
| fs_hot | yield_fs_hot | 1.000 | 40 | 40 | 5.44 | 5.73 |

The estimate takes each device's threshold and resistance sensitivities times the kit's Pelgrom sigma; the run record of python -m lofvf.mismatch (runs/mismatch_sky130.md) holds it against 300 samples of the mc bench at one corner.

Every binding row and role is met with its margin, and every binding yield row is confirmed. Every stretch item is met too.
