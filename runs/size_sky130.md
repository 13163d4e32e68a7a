# Sizing run size_sky130_started_seed7_60

This record is written by `lofvf size specs/fvf_follower.toml --kit sky130 --vdd 1.8 --vdd-low 1.6 --start runs/start_offedge_sky130.toml --evaluations 60 --jobs 6`. The refinement used seed 7 and 60 of its 60 evaluations, with 6 simulations at once on a machine of 8 cores. Once every binding and stretch item held, it lowered the objective, the quiescent current at its worst corner.

| stage | seconds |
|---|---|
| hand start | 0.0 |
| schematic's own sizes | 12.2 |
| first point | 7.8 |
| refinement | 374.7 |
| confirmation | 13.9 |

## Start

The first point comes from the sizes of `runs/start_offedge_sky130.toml` (`--start`), not from `lofvf.hand`, so it has no hand figures; its simulated figures span every corner of the configuration.

| row | simulated, least | corner | simulated, most | corner |
|---|---|---|---|---|
| gain | 0.9488 | fs_hot | 0.9661 | tt |
| rout | 132 | ss_cold | 365.3 | fs_hot |
| bw | 17.65 | ff_hot | 34.2 | ss_cold |
| peaking | 0.6324 | sf | 1.838 | ss_cold |
| sr_rise | 8.971 | fs_hot | 15.54 | ss_cold |
| sr_fall | 15.11 | fs_hot | 30.27 | ss_cold |
| iq | 59.51 | ss_cold | 65.36 | fs_hot |
| offset | 1.313 | fs_hot | 12.87 | ss_cold |
| settle | 0.004 | ff_cold | 0.252 | ss_cold |
| startup | 1.313 | fs_hot | 12.68 | ss_cold |
| startup_iq | 58.53 | ss_cold | 65.36 | fs_hot |
| inversion CZ | 0.1584 | ss_cold | 0.7849 | fs_hot |
| window MR | 7.718e+05 | ff_cold | 6.541e+06 | ss_cold |

## Rows at their worst corner

| row | sized: corner | sized: value | sized: margin | schematic's own sizes: corner | value | margin |
|---|---|---|---|---|---|---|
| gain | fs_hot | 0.9464 | +0.032 | fs_hot | 0.9488 | +0.054 |
| rout | fs_hot | 379 | +0.042 | fs_hot | 365.3 | +0.269 |
| bw | ff_hot | 17.47 | +0.547 | ff_hot | 17.65 | +0.765 |
| peaking | ss_cold | 2.202 | +0.066 | ss_cold | 1.838 | +0.387 |
| sr_rise | fs_hot | 8.899 | +0.580 | fs_hot | 8.971 | +0.794 |
| sr_fall | fs_hot | 14.82 | +1.763 | fs_hot | 15.11 | +2.022 |
| iq | fs_hot | 65.34 | +0.133 | fs_hot | 65.36 | +0.183 |
| offset | ss_cold | 14.51 | +0.020 | ss_cold | 12.87 | +0.485 |
| settle | ss_cold | 0.261 | +0.748 | ss_cold | 0.252 | +0.950 |
| startup | ss_cold | 14.31 | +0.228 | ss_cold | 12.68 | +0.493 |
| startup_iq | fs_hot | 65.34 | +0.133 | fs_hot | 65.36 | +0.183 |
| saturation M1 | ff_hot | 0.1968 | +0.031 | not judged |  |  |
| saturation M2 | ff_hot | 0.1962 | +0.031 | not judged |  |  |
| saturation M15 | ff_hot | 0.3651 | +0.911 | not judged |  |  |
| saturation M1C | fs | 0.197 | +0.561 | not judged |  |  |
| saturation M2C | ff_hot | 0.2333 | +0.645 | not judged |  |  |
| saturation M3 | ss_hot | 1.128 | +8.088 | not judged |  |  |
| saturation M4 | ff_hot | 0.4475 | +2.499 | not judged |  |  |
| saturation M6 | ss_hot | 0.2054 | +0.822 | not judged |  |  |
| saturation M5 | ss_cold | 0.08906 | +0.133 | not judged |  |  |
| saturation M5C | sf | 0.21 | +1.137 | not judged |  |  |
| saturation M7 | ff_hot | 0.4477 | +2.498 | not judged |  |  |
| saturation M8 | ff_hot | 0.3839 | +5.172 | not judged |  |  |
| saturation M11 | ss_hot | 1.03 | +7.043 | not judged |  |  |
| saturation M12 | sf | 0.3363 | +2.383 | not judged |  |  |
| saturation M16 | sf | 0.3363 | +2.383 | not judged |  |  |
| saturation M14 | ff_hot | 0.5348 | +1.782 | not judged |  |  |
| saturation M10 | ff_hot | 0.412 | +0.716 | not judged |  |  |
| saturation M13 | ff_hot | 1.065 | +3.694 | not judged |  |  |
| saturation M9 | ff_hot | 0.476 | +1.028 | not judged |  |  |
| inversion CZ | ss_cold | 0.1583 | +0.583 | not judged |  |  |
| window MR | ff_cold | 7.718e+05 | +0.544 | not judged |  |  |
| yield | sf | 0.992 | +0.012 | not judged |  |  |
| yield_fs_hot | fs_hot | 0.9996 | +0.021 | not judged |  |  |

The schematic's own sizes are judged on the rows alone, without the role and yield constraints.

## Stretch items

Role margins at a corner that the lock does not give, and stretch yield rows, weigh only once every binding item is met, and they decide nothing about write-back.

| item | corner | value | margin |
|---|---|---|---|
| saturation M1 | fs_hot | 0.2045 | +0.032 |
| saturation M2 | fs_hot | 0.2035 | +0.030 |
| saturation M15 | fs_hot | 0.3101 | +0.560 |
| saturation M1C | fs_hot | 0.2061 | +0.416 |
| saturation M2C | fs_hot | 0.1785 | +0.222 |
| saturation M3 | fs_hot | 1.122 | +7.990 |
| saturation M4 | fs_hot | 0.494 | +2.848 |
| saturation M6 | fs_hot | 0.2181 | +0.938 |
| saturation M5 | fs_hot | 0.1624 | +0.262 |
| saturation M5C | fs_hot | 0.5783 | +4.107 |
| saturation M7 | fs_hot | 0.4946 | +2.841 |
| saturation M8 | fs_hot | 0.4487 | +6.179 |
| saturation M11 | fs_hot | 1.238 | +8.714 |
| saturation M12 | fs_hot | 0.7407 | +4.755 |
| saturation M16 | fs_hot | 0.7407 | +4.786 |
| saturation M14 | fs_hot | 0.5843 | +2.001 |
| saturation M10 | fs_hot | 0.3612 | +0.427 |
| saturation M13 | fs_hot | 1.015 | +3.262 |
| saturation M9 | fs_hot | 0.4767 | +0.929 |
| inversion CZ | fs_hot | 0.7849 | +6.849 |
| window MR | fs_hot | 9.407e+05 | +0.881 |

## Quiescent current and area

| design | iq, worst corner (uA) | summed W L of transistors and C1 (um2) |
|---|---|---|
| sized | 65.3 | 2088 |
| schematic's own sizes | 65.4 | 2086 |

The input range of the finalist, a stretch row that the sizing does not judge, is 25.9 % of the supply at its least (fs_hot) and 40.2 % at its most.

## Yield: estimate and confirmation

| corner | row | estimated share | confirmed passes | samples | offset sigma, estimated (mV) | offset sigma of the samples (mV) |
|---|---|---|---|---|---|---|
| tt_low | yield | 0.992 | 39 | 40 | 6.57 | 7.34 |
| ss_hot | yield | 0.997 | 40 | 40 | 6.25 | 7.06 |
| ff_hot | yield | 1.000 | 40 | 40 | 6.52 | 7.28 |
| sf | yield | 0.992 | 39 | 40 | 6.35 | 7.17 |
| fs | yield | 0.992 | 38 | 40 | 6.82 | 7.52 |
| fs_hot | yield_fs_hot | 1.000 | 40 | 40 | 6.53 | 7.26 |

The estimate takes each device's threshold and resistance sensitivities times the kit's Pelgrom sigma; the run record of python -m lofvf.mismatch (runs/mismatch_sky130.md) holds it against 300 samples of the mc bench at one corner.

Every binding row and role is met with its margin, and every binding yield row is confirmed. Every stretch item is met too.
