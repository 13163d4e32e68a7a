# Sizing run size_sky130_seed7_200

This record is written by `lofvf size specs/fvf_follower.toml --kit sky130 --vdd 1.8 --vdd-low 1.6 --seed 7 --evaluations 200 --jobs 8`. The refinement used seed 7 and 200 of its 200 evaluations, with 8 simulations at once on a machine of 8 cores.

| stage | seconds |
|---|---|
| hand start | 7.3 |
| schematic's own sizes | 13.9 |
| first point | 9.3 |
| refinement | 1487.9 |
| confirmation | 8.4 |

## Hand start

The first point comes from `lofvf.hand`, not from the schematic's own sizes. Its hand figures are worked at tt_low, and the simulated ones span every corner of the configuration.

| row | hand | simulated, least | simulated, most | working |
|---|---|---|---|---|
| gain (V/V) | 0.9777 | 0.9475 | 0.9658 | gmb1 / (gmb1 + gds12 + G5) = 29.76 / (29.76 + 0.664 + 14.30n) uS |
| rout (ohm) | 245.2 | 131.6 | 348.2 | 1 / (gmb1 gm3 |Zx|), gm3 = 327 uS, |Zx| = 420 kohm |
| bw (MHz) | 17.74 | 17.26 | 30.8 | closed loop gmb1 Zx gm3 / (s CL), fc = 11.8 MHz, poles 27.1 MHz at x and 61.0 MHz at M1C's source |
| peaking (dB) | 1.666 | 0.6272 | 1.306 | the same closed loop's largest rise, damping 0.76 from the x pole alone |
| sr_rise (V/us) | 6 | 8.982 | 14.53 | class-A floor (I9 - I2) / CL, before C1's boost |
| sr_fall (V/us) | 14.48 | 16.7 | 33.42 | class AB, so the small-signal edge: 0.6 vstep / (ln 4 tau) at the bandwidth |
| iq (uA) | 57.5 | 56.38 | 61.47 | ibias + I10 + I13 + I9 = 10.0 + 5.0 + 2.50 + 40.0 |
| offset (mV) | 6.121 | -22.45 | 2.555 | mismatch sigma: pair 5.21 mV, sinks 3.21 mV, against 10.7 mV total |

## Rows at their worst corner

| row | sized: corner | sized: value | sized: margin | schematic's own sizes: corner | value | margin |
|---|---|---|---|---|---|---|
| gain | fs_hot | 0.9254 | +0.008 | fs_hot | 0.9499 | +0.055 |
| rout | fs_hot | 348.7 | +0.103 | fs_hot | 277.1 | +0.446 |
| bw | fs_hot | 15.91 | +0.391 | ff_hot | 18.24 | +0.824 |
| peaking | ss_cold | 1.293 | +0.369 | ss_hot | 1.754 | +0.415 |
| sr_rise | fs_hot | 8.325 | +0.465 | ff_hot | 8.435 | +0.687 |
| sr_fall | fs_hot | 13.24 | +1.448 | fs_hot | 20.18 | +3.036 |
| iq | fs_hot | 72.27 | +0.047 | fs_hot | 61.87 | +0.227 |
| offset | ss_cold | 10.27 | +0.189 | fs_hot | -21.23 | +0.151 |
| settle | ss_cold | 0.252 | +0.750 | ss_cold | 0.125 | +0.975 |
| startup | ss_cold | 9.829 | +0.407 | fs_hot | 21.23 | +0.151 |
| startup_iq | fs_hot | 72.27 | +0.047 | fs_hot | 61.87 | +0.227 |
| saturation M1 | ff_hot | 0.199 | +0.042 | not judged |  |  |
| saturation M2 | ff_hot | 0.1958 | +0.025 | not judged |  |  |
| saturation M1C | fs | 0.1666 | +0.338 | not judged |  |  |
| saturation M2C | ff_hot | 0.1681 | +0.194 | not judged |  |  |
| saturation M3 | ss_hot | 1.125 | +6.976 | not judged |  |  |
| saturation M4 | ff_hot | 0.4572 | +2.412 | not judged |  |  |
| saturation M6 | ss_hot | 0.2258 | +1.001 | not judged |  |  |
| saturation M5 | ss_cold | 0.1273 | +0.562 | not judged |  |  |
| saturation M5C | sf | 0.2313 | +1.383 | not judged |  |  |
| saturation M7 | ff_hot | 0.4571 | +2.413 | not judged |  |  |
| saturation M8 | ff_hot | 0.3916 | +5.285 | not judged |  |  |
| saturation M11 | ss_hot | 1.006 | +6.491 | not judged |  |  |
| saturation M12 | sf | 0.348 | +2.362 | not judged |  |  |
| saturation M14 | ff_hot | 0.5919 | +1.496 | not judged |  |  |
| saturation M10 | ff_hot | 0.4399 | +0.695 | not judged |  |  |
| saturation M13 | ff_hot | 1.008 | +3.053 | not judged |  |  |
| saturation M9 | ff_hot | 0.4802 | +0.855 | not judged |  |  |
| inversion CZ | ss_cold | 0.1397 | +0.397 | not judged |  |  |
| window MR | ss_cold | 8.603e+06 | +0.570 | not judged |  |  |
| yield | sf | 0.9926 | +0.053 | not judged |  |  |

The schematic's own sizes are judged on the rows alone, without the role and yield constraints.

## Stretch items

Role margins at a corner that the lock does not give, and stretch yield rows, weigh only once every binding item is met, and they decide nothing about write-back.

| item | corner | value | margin |
|---|---|---|---|
| saturation M1 | fs_hot | 0.2062 | +0.039 |
| saturation M2 | fs_hot | 0.1991 | -0.001 |
| saturation M1C | fs_hot | 0.1667 | +0.158 |
| saturation M2C | fs_hot | 0.1113 | -0.247 |
| saturation M3 | fs_hot | 1.115 | +6.879 |
| saturation M4 | fs_hot | 0.5038 | +2.744 |
| saturation M6 | fs_hot | 0.2385 | +1.118 |
| saturation M5 | fs_hot | 0.2227 | +0.653 |
| saturation M5C | fs_hot | 0.5821 | +4.197 |
| saturation M7 | fs_hot | 0.5042 | +2.740 |
| saturation M8 | fs_hot | 0.4571 | +6.303 |
| saturation M11 | fs_hot | 1.209 | +8.048 |
| saturation M12 | fs_hot | 0.7424 | +4.509 |
| saturation M14 | fs_hot | 0.6417 | +1.675 |
| saturation M10 | fs_hot | 0.3906 | +0.426 |
| saturation M13 | fs_hot | 0.9579 | +2.665 |
| saturation M9 | fs_hot | 0.4841 | +0.777 |
| inversion CZ | fs_hot | 0.7588 | +6.588 |
| window MR | fs_hot | 1.047e+06 | +0.948 |
| yield_fs_hot | fs_hot | 0.9979 | +0.059 |

## Quiescent current and area

| design | iq, worst corner (uA) | summed W L of transistors and C1 (um2) |
|---|---|---|
| sized | 72.3 | 1873 |
| schematic's own sizes | 61.9 | 1836 |

## Yield: estimate and confirmation

| corner | row | estimated share | confirmed passes | samples | offset sigma, estimated (mV) | offset sigma of the samples (mV) |
|---|---|---|---|---|---|---|
| tt_low | yield | 0.996 | 40 | 40 | 7.32 | 6.58 |
| ss_hot | yield | 0.997 | 40 | 40 | 6.94 | 6.34 |
| ff_hot | yield | 0.999 | 40 | 40 | 7.20 | 6.45 |
| sf | yield | 0.993 | 40 | 40 | 7.10 | 6.49 |
| fs | yield | 0.998 | 40 | 40 | 7.52 | 6.65 |
| fs_hot | yield_fs_hot (stretch) | 0.998 | 40 | 40 | 7.09 | 6.33 |

The estimate takes each device's threshold and resistance sensitivities times the kit's Pelgrom sigma; the run record of python -m lofvf.mismatch (runs/mismatch_<short>.md) holds it against 300 samples of the mc bench at one corner.

Every binding row and role is met with its margin, and every binding yield row is confirmed. Not every stretch item is met, and the stretch items stand on the pending list.
