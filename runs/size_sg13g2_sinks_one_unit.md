# Sizing run size_sg13g2_seed7_200

This record is written by `lofvf size specs/fvf_follower.toml --kit ihp-sg13g2 --vdd 1.2 --vdd-low 1.08 --jobs 8 --record /tmp/runs/size_sg4.md --sizes /tmp/runs/size_sg4_sizes.toml --folder build/size4`. The refinement used seed 7 and 200 of its 200 evaluations, with 8 simulations at once on a machine of 8 cores. Once every binding and stretch item held, it lowered the objective, the quiescent current at its worst corner.

| stage | seconds |
|---|---|
| hand start | 8.1 |
| schematic's own sizes | 4.5 |
| first point | 9.0 |
| refinement | 1995.1 |
| confirmation | 7.2 |

## Start

The first point comes from `lofvf.sizing.hand`, not from the schematic's own sizes. Its hand figures are worked at tt_low, and the simulated ones span every corner of the configuration.

| row | hand | simulated at tt_low | hand against it | simulated, least | simulated, most | working |
|---|---|---|---|---|---|---|
| gain (V/V) | 0.9753 | 0.9922 | -2%, within 25% | 0.9876 | 0.9949 | gmb1 / (gmb1 + G5 + (gds3 + gds9) / (gm3 Rx)) = 40.62 / (40.62 + 738.105n + 0.291) uS, the cascoded sinks at vcp and x moving to keep M3 on the output's current |
| rout (ohm) | 123.9 | 147.6 | -16%, within 25% | 74.72 | 267.2 | 1 / |gmb1 Zx (gm3 + k gm9) + gds3 + gds9|, gm3 = 367 uS, gm9 = 744 uS, |k| = 0.47 of x on vpa through C1 against MR at 100 kHz, |Zx| = 304 kohm |
| bw (MHz) | 29.47 | 18.19 | +62%, outside 25%: the hand loop takes M1's bulk drive gmb1 (in - out) alone, while the replica holds g to out only through its own loop of M2, M2C, RD and M15 against the gates of M1, M2, M15 and M17; M1's gate drive gm1 (out - g), with gm1 five times gmb1, joins it and no hand figure takes it in | 13.76 | 24.75 | closed loop gmb1 Zx (gm3 + gm9 C1 / (C1 + cgg9)) / (s CL), fc = 19.8 MHz, poles 40.0 MHz at x and 64.0 MHz at M1C's source |
| peaking (dB) | 2.501 | 0.991 | +152%, outside 25%: the hand loop takes M1's bulk drive gmb1 (in - out) alone, while the replica holds g to out only through its own loop of M2, M2C, RD and M15 against the gates of M1, M2, M15 and M17; M1's gate drive gm1 (out - g), with gm1 five times gmb1, joins it and no hand figure takes it in | 0.7542 | 1.534 | the same closed loop's largest rise, at 13.99 MHz; damping 0.71 from the x pole alone |
| sr_rise (V/us) | 12.26 | 12.25 | +0%, within 25% | 9.845 | 14.41 | class-AB peak (I9,peak - I1 - I2 - I15 - I17) / CL, I9,peak = 84.0 uA at VSG9 + 43 mV; class-A floor 4.20 V/us |
| sr_fall (V/us) | 24.02 | 20.7 | +16%, within 25% | 14.05 | 29.84 | class AB, so the small-signal edge: 0.6 vstep over the 20 to 80 % time of the closed loop's step response |
| iq (uA) | 62.97 | 65.27 | -4%, within 25% | 63.2 | 76.15 | ibias + I10 + I13 + I9 = 10.0 + 5.00 + 4.32 + 43.7 |
| offset (mV) | 4.309 | -2.582 | +267%, outside 25%: the hand figure is the mismatch sigma and the simulated one the systematic offset alone, so they are not compared | -11.39 | 4.131 | mismatch sigma: M1 against M17 3.25 mV, M6 against M8 over R4 2.82 mV, against 10.7 mV total; M2 and the sinks drop out, since I1 follows I2 through M17 |

## Rows at their worst corner

| row | sized: corner | sized: value | sized: margin | schematic's own sizes: corner | value | margin |
|---|---|---|---|---|---|---|
| gain | ff_hot | 0.9875 | +0.077 | ff_hot | 0.9871 | +0.097 |
| rout | ff_hot | 227.5 | +0.345 | ff_hot | 309.3 | +0.381 |
| bw | ff_hot | 14.89 | +0.289 | ff_hot | 17.73 | +0.773 |
| peaking | ff_hot | 1.345 | +0.352 | ss_cold | 2.169 | +0.277 |
| sr_rise | ff_hot | 10.71 | +0.942 | ff_hot | 10.34 | +1.068 |
| sr_fall | ff_hot | 15.15 | +1.831 | ff_hot | 22.62 | +3.523 |
| iq | ff_cold | 77.77 | -0.022 | ff_hot | 63.14 | +0.211 |
| offset | ss_cold | -11.4 | +0.144 | ss_cold | 3.706 | +0.852 |
| settle | ss_cold | 0.4443 | +0.711 | ss_hot | 0.5127 | +0.897 |
| startup | ss_cold | 11.41 | +0.344 | ss_cold | 3.704 | +0.852 |
| startup_iq | ff_cold | 77.77 | -0.022 | ff_hot | 63.14 | +0.211 |
| saturation M1 | ff_hot | 0.155 | +0.052 | not judged |  |  |
| saturation M2 | ff_hot | 0.1552 | +0.055 | not judged |  |  |
| saturation M15 | ff_hot | 0.2268 | +0.541 | not judged |  |  |
| saturation M1C | ss_cold | 0.1317 | -0.015 | not judged |  |  |
| saturation M2C | ff_hot | 0.2169 | +0.125 | not judged |  |  |
| saturation M5C | ss_hot | 0.1928 | -0.014 | not judged |  |  |
| saturation M5 | ss_hot | 0.1552 | +0.059 | not judged |  |  |
| saturation M12 | ss_hot | 0.1552 | +0.059 | not judged |  |  |
| saturation M16 | ss_hot | 0.1552 | +0.059 | not judged |  |  |
| saturation M17 | ff_hot | 0.1548 | +0.052 | not judged |  |  |
| saturation M17C | ss_hot | 0.3151 | +0.654 | not judged |  |  |
| saturation M8 | ff_hot | 0.1547 | +0.000 | not judged |  |  |
| saturation M6 | ff_hot | 0.2054 | +0.018 | not judged |  |  |
| saturation M7 | ff_hot | 0.1458 | -0.039 | not judged |  |  |
| saturation M11 | ss_hot | 0.6624 | +3.426 | not judged |  |  |
| saturation M10 | ff_hot | 0.3235 | +0.876 | not judged |  |  |
| saturation M13 | ss_hot | 0.7633 | +3.479 | not judged |  |  |
| saturation M14 | ff_hot | 0.2516 | +0.198 | not judged |  |  |
| saturation M3 | ff_hot | 0.8156 | +3.816 | not judged |  |  |
| saturation M9 | ff_hot | 0.2644 | +0.528 | not judged |  |  |
| inversion CZ | ss_cold | 0.1085 | +0.085 | not judged |  |  |
| window MR | ff_cold | 8.133e+05 | +0.627 | not judged |  |  |
| yield | sf | 1 | +0.021 | not judged |  |  |

The schematic's own sizes are judged on the rows alone, without the role and yield constraints.

## Stretch items

Role margins at a corner that the lock does not give, and stretch yield rows, weigh only once every binding item is met, and they decide nothing about write-back.

| item | corner | value | margin |
|---|---|---|---|
| none | | | |

## Quiescent current and area

| design | iq, worst corner (uA) | summed W L of transistors and C1 (um2) |
|---|---|---|
| sized | 77.8 | 1279 |
| schematic's own sizes | 63.1 | 841 |

The input range of the finalist, a stretch row that the sizing does not judge, is 34.8 % of the supply at its least (ss_cold) and 47.8 % at its most.

## Yield: estimate and confirmation

| corner | row | estimated share | confirmed passes | samples | offset sigma, estimated (mV) | offset sigma of the samples (mV) |
|---|---|---|---|---|---|---|
| tt_low | yield | 1.000 | 40 | 40 | 4.32 | 4.87 |
| ss_hot | yield | 1.000 | 40 | 40 | 3.89 | 4.30 |
| ff_hot | yield | 1.000 | 40 | 40 | 3.84 | 4.19 |
| sf | yield | 1.000 | 40 | 40 | 4.39 | 4.95 |
| fs | yield | 1.000 | 40 | 40 | 4.28 | 4.82 |

The estimate takes each device's threshold and resistance sensitivities times the kit's Pelgrom sigma; the run record of python -m lofvf.checks.mismatch (runs/mismatch_sg13g2.md) holds it against 300 samples of the mc bench at one corner.

The finalist does not meet every row with its margin, so nothing was written back.
