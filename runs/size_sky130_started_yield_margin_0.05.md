# Sizing run size_sky130_started_seed7_200

This record is written by `lofvf size specs/fvf_follower.toml --kit sky130 --vdd 1.8 --vdd-low 1.6 --seed 7 --evaluations 200 --jobs 8 --start runs/start_levelshift_sky130.toml --folder build/size_ls_start --record build/size_ls_start/size_sky130.md --sizes build/size_ls_start/sizes.toml`. The refinement used seed 7 and 200 of its 200 evaluations, with 8 simulations at once on a machine of 8 cores. Once every binding and stretch item held, it lowered the objective, the quiescent current at its worst corner.

| stage | seconds |
|---|---|
| hand start | 0.0 |
| schematic's own sizes | 13.1 |
| first point | 8.8 |
| refinement | 2097.9 |
| confirmation | 20.0 |

## Start

The first point comes from the sizes of `runs/start_levelshift_sky130.toml` (`--start`), not from `lofvf.hand`, so it has no hand figures.

| row | hand | simulated, least | simulated, most | working |
|---|---|---|---|---|
| none | | | | the start gave no hand figures |

## Rows at their worst corner

| row | sized: corner | sized: value | sized: margin | schematic's own sizes: corner | value | margin |
|---|---|---|---|---|---|---|
| gain | fs_hot | 0.9353 | +0.019 | fs_hot | 0.9301 | +0.033 |
| rout | fs_hot | 398.6 | +0.003 | fs_hot | 342.5 | +0.315 |
| bw | ff_hot | 15.46 | +0.346 | ff_hot | 18.39 | +0.839 |
| peaking | ff_hot | 1.182 | +0.406 | ss_cold | 1.909 | +0.364 |
| sr_rise | fs_hot | 8.279 | +0.456 | fs_hot | 8.88 | +0.776 |
| sr_fall | fs_hot | 13.3 | +1.459 | fs_hot | 14.22 | +1.845 |
| iq | fs_hot | 65.4 | +0.133 | fs_hot | 72.2 | +0.097 |
| offset | ss_cold | 13.79 | +0.048 | ss_cold | 11.72 | +0.531 |
| settle | ss_cold | 0.296 | +0.741 | ss_cold | 0.26 | +0.948 |
| startup | ss_cold | 13.48 | +0.261 | ss_cold | 11.29 | +0.549 |
| startup_iq | fs_hot | 65.4 | +0.133 | fs_hot | 72.2 | +0.097 |
| saturation M1 | ff_hot | 0.1944 | +0.017 | not judged |  |  |
| saturation M2 | ff_hot | 0.194 | +0.019 | not judged |  |  |
| saturation M15 | ff_hot | 0.3629 | +0.899 | not judged |  |  |
| saturation M1C | fs | 0.1946 | +0.515 | not judged |  |  |
| saturation M2C | ff_hot | 0.2339 | +0.623 | not judged |  |  |
| saturation M3 | ss_hot | 1.129 | +7.774 | not judged |  |  |
| saturation M4 | ff_hot | 0.4571 | +2.413 | not judged |  |  |
| saturation M6 | ss_hot | 0.2051 | +0.818 | not judged |  |  |
| saturation M5 | ss_cold | 0.09231 | +0.132 | not judged |  |  |
| saturation M5C | sf | 0.2132 | +1.118 | not judged |  |  |
| saturation M7 | ff_hot | 0.4572 | +2.411 | not judged |  |  |
| saturation M8 | ff_hot | 0.3916 | +5.271 | not judged |  |  |
| saturation M11 | ss_hot | 1.022 | +6.606 | not judged |  |  |
| saturation M12 | sf | 0.3423 | +2.305 | not judged |  |  |
| saturation M16 | sf | 0.3423 | +2.303 | not judged |  |  |
| saturation M14 | ff_hot | 0.557 | +1.658 | not judged |  |  |
| saturation M10 | ff_hot | 0.4219 | +0.683 | not judged |  |  |
| saturation M13 | ff_hot | 1.043 | +3.464 | not judged |  |  |
| saturation M9 | ff_hot | 0.4746 | +0.932 | not judged |  |  |
| inversion CZ | ss_cold | 0.156 | +0.560 | not judged |  |  |
| window MR | ss_cold | 7.72e+06 | +0.614 | not judged |  |  |
| yield | sf | 0.975 | +0.033 | not judged |  |  |

The schematic's own sizes are judged on the rows alone, without the role and yield constraints.

## Stretch items

Role margins at a corner that the lock does not give, and stretch yield rows, weigh only once every binding item is met, and they decide nothing about write-back.

| item | corner | value | margin |
|---|---|---|---|
| saturation M1 | fs_hot | 0.202 | +0.017 |
| saturation M2 | fs_hot | 0.2013 | +0.017 |
| saturation M15 | fs_hot | 0.3085 | +0.547 |
| saturation M1C | fs_hot | 0.1997 | +0.346 |
| saturation M2C | fs_hot | 0.1795 | +0.207 |
| saturation M3 | fs_hot | 1.123 | +7.688 |
| saturation M4 | fs_hot | 0.5035 | +2.747 |
| saturation M6 | fs_hot | 0.2181 | +0.936 |
| saturation M5 | fs_hot | 0.1634 | +0.211 |
| saturation M5C | fs_hot | 0.5792 | +3.992 |
| saturation M7 | fs_hot | 0.5043 | +2.738 |
| saturation M8 | fs_hot | 0.4568 | +6.281 |
| saturation M11 | fs_hot | 1.227 | +8.179 |
| saturation M12 | fs_hot | 0.7426 | +4.506 |
| saturation M16 | fs_hot | 0.7426 | +4.535 |
| saturation M14 | fs_hot | 0.6068 | +1.859 |
| saturation M10 | fs_hot | 0.3724 | +0.406 |
| saturation M13 | fs_hot | 0.9929 | +3.041 |
| saturation M9 | fs_hot | 0.4759 | +0.839 |
| inversion CZ | fs_hot | 0.7795 | +6.795 |
| window MR | fs_hot | 1.019e+06 | +0.949 |
| yield_fs_hot | fs_hot | 0.9987 | +0.060 |

## Quiescent current and area

| design | iq, worst corner (uA) | summed W L of transistors and C1 (um2) |
|---|---|---|
| sized | 65.4 | 1891 |
| schematic's own sizes | 72.2 | 1909 |

The input range of the finalist, a stretch row that the sizing does not judge, is 24.0 % of the supply at its least (fs_hot) and 38.9 % at its most.

## Yield: estimate and confirmation

| corner | row | estimated share | confirmed passes | samples | offset sigma, estimated (mV) | offset sigma of the samples (mV) |
|---|---|---|---|---|---|---|
| tt_low | yield | 0.978 | 36 | 40 | 7.18 | 8.03 |
| ss_hot | yield | 0.994 | 38 | 40 | 6.81 | 7.70 |
| ff_hot | yield | 0.995 | 40 | 40 | 7.11 | 7.94 |
| sf | yield | 0.975 | 36 | 40 | 6.94 | 7.85 |
| fs | yield | 0.980 | 37 | 40 | 7.43 | 8.21 |
| fs_hot | yield_fs_hot (stretch) | 0.999 | 40 | 40 | 7.08 | 7.88 |

The estimate takes each device's threshold and resistance sensitivities times the kit's Pelgrom sigma; the run record of python -m lofvf.mismatch (runs/mismatch_<short>.md) holds it against 300 samples of the mc bench at one corner.

Every binding row and role is met with its margin, and every binding yield row is confirmed. Every stretch item is met too.
