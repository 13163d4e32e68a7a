# Sizing run size_sky130_started_seed7_150

This record is written by `lofvf size specs/fvf_follower.toml --kit sky130 --vdd 1.8 --vdd-low 1.6 --seed 7 --evaluations 150 --jobs 5 --start runs/start_levelshift_sky130.toml --folder build/size_ls_iq2 --record build/size_ls_iq2/size_sky130.md --sizes build/size_ls_iq2/sizes.toml`. The refinement used seed 7 and 150 of its 150 evaluations, with 5 simulations at once on a machine of 8 cores. Once every binding and stretch item held, it lowered the objective, the quiescent current at its worst corner.

| stage | seconds |
|---|---|
| hand start | 0.0 |
| schematic's own sizes | 21.3 |
| first point | 15.3 |
| refinement | 1754.1 |
| confirmation | 15.2 |

## Start

The first point comes from the sizes of `runs/start_levelshift_sky130.toml` (`--start`), not from `lofvf.hand`, so it has no hand figures.

| row | hand | simulated, least | simulated, most | working |
|---|---|---|---|---|
| none | | | | the start gave no hand figures |

## Rows at their worst corner

| row | sized: corner | sized: value | sized: margin | schematic's own sizes: corner | value | margin |
|---|---|---|---|---|---|---|
| gain | fs_hot | 0.9361 | +0.020 | fs_hot | 0.9301 | +0.033 |
| rout | fs_hot | 396.7 | +0.007 | fs_hot | 342.5 | +0.315 |
| bw | ff_hot | 15.62 | +0.362 | ff_hot | 18.39 | +0.839 |
| peaking | ss_cold | 1.163 | +0.412 | ss_cold | 1.909 | +0.364 |
| sr_rise | fs_hot | 8.228 | +0.446 | fs_hot | 8.88 | +0.776 |
| sr_fall | fs_hot | 13.31 | +1.461 | fs_hot | 14.22 | +1.845 |
| iq | fs_hot | 65.42 | +0.132 | fs_hot | 72.2 | +0.097 |
| offset | ss_cold | 11.34 | +0.146 | ss_cold | 11.72 | +0.531 |
| settle | ss_cold | 0.292 | +0.742 | ss_cold | 0.26 | +0.948 |
| startup | ss_cold | 11.03 | +0.359 | ss_cold | 11.29 | +0.549 |
| startup_iq | fs_hot | 65.42 | +0.132 | fs_hot | 72.2 | +0.097 |
| saturation M1 | ff_hot | 0.1964 | +0.029 | not judged |  |  |
| saturation M2 | ff_hot | 0.1959 | +0.029 | not judged |  |  |
| saturation M15 | ff_hot | 0.3629 | +0.899 | not judged |  |  |
| saturation M1C | fs | 0.19 | +0.490 | not judged |  |  |
| saturation M2C | ff_hot | 0.232 | +0.621 | not judged |  |  |
| saturation M3 | ss_hot | 1.127 | +7.761 | not judged |  |  |
| saturation M4 | ff_hot | 0.4571 | +2.413 | not judged |  |  |
| saturation M6 | ss_hot | 0.2051 | +0.818 | not judged |  |  |
| saturation M5 | ss_cold | 0.1003 | +0.230 | not judged |  |  |
| saturation M5C | sf | 0.2016 | +1.038 | not judged |  |  |
| saturation M7 | ff_hot | 0.4572 | +2.411 | not judged |  |  |
| saturation M8 | ff_hot | 0.3916 | +5.271 | not judged |  |  |
| saturation M11 | ss_hot | 1.022 | +6.606 | not judged |  |  |
| saturation M12 | sf | 0.3404 | +2.287 | not judged |  |  |
| saturation M16 | sf | 0.3404 | +2.285 | not judged |  |  |
| saturation M14 | ff_hot | 0.557 | +1.658 | not judged |  |  |
| saturation M10 | ff_hot | 0.4219 | +0.683 | not judged |  |  |
| saturation M13 | ff_hot | 1.043 | +3.464 | not judged |  |  |
| saturation M9 | ff_hot | 0.4763 | +0.939 | not judged |  |  |
| inversion CZ | ss_cold | 0.1561 | +0.561 | not judged |  |  |
| window MR | ss_cold | 7.72e+06 | +0.614 | not judged |  |  |
| yield | sf | 0.9862 | +0.006 | not judged |  |  |

The schematic's own sizes are judged on the rows alone, without the role and yield constraints.

## Stretch items

Role margins at a corner that the lock does not give, and stretch yield rows, weigh only once every binding item is met, and they decide nothing about write-back.

| item | corner | value | margin |
|---|---|---|---|
| saturation M1 | fs_hot | 0.2041 | +0.029 |
| saturation M2 | fs_hot | 0.2033 | +0.027 |
| saturation M15 | fs_hot | 0.3086 | +0.547 |
| saturation M1C | fs_hot | 0.1956 | +0.328 |
| saturation M2C | fs_hot | 0.1777 | +0.203 |
| saturation M3 | fs_hot | 1.121 | +7.674 |
| saturation M4 | fs_hot | 0.5035 | +2.747 |
| saturation M6 | fs_hot | 0.2181 | +0.936 |
| saturation M5 | fs_hot | 0.1758 | +0.303 |
| saturation M5C | fs_hot | 0.5646 | +3.952 |
| saturation M7 | fs_hot | 0.5043 | +2.738 |
| saturation M8 | fs_hot | 0.4568 | +6.281 |
| saturation M11 | fs_hot | 1.227 | +8.179 |
| saturation M12 | fs_hot | 0.7404 | +4.490 |
| saturation M16 | fs_hot | 0.7404 | +4.519 |
| saturation M14 | fs_hot | 0.6068 | +1.859 |
| saturation M10 | fs_hot | 0.3724 | +0.406 |
| saturation M13 | fs_hot | 0.9929 | +3.041 |
| saturation M9 | fs_hot | 0.4779 | +0.846 |
| inversion CZ | fs_hot | 0.7796 | +6.796 |
| window MR | fs_hot | 1.019e+06 | +0.949 |
| yield_fs_hot | fs_hot | 0.9995 | +0.021 |

## Quiescent current and area

| design | iq, worst corner (uA) | summed W L of transistors and C1 (um2) |
|---|---|---|
| sized | 65.4 | 1907 |
| schematic's own sizes | 72.2 | 1909 |

The input range of the finalist, a stretch row that the sizing does not judge, is 24.2 % of the supply at its least (fs_hot) and 39.0 % at its most.

## Yield: estimate and confirmation

| corner | row | estimated share | confirmed passes | samples | offset sigma, estimated (mV) | offset sigma of the samples (mV) |
|---|---|---|---|---|---|---|
| tt_low | yield | 0.990 | 38 | 40 | 7.16 | 8.03 |
| ss_hot | yield | 0.997 | 40 | 40 | 6.80 | 7.70 |
| ff_hot | yield | 0.998 | 40 | 40 | 7.10 | 7.94 |
| sf | yield | 0.986 | 38 | 40 | 6.93 | 7.85 |
| fs | yield | 0.992 | 38 | 40 | 7.41 | 8.20 |
| fs_hot | yield_fs_hot (stretch) | 0.999 | 40 | 40 | 7.07 | 7.88 |

The estimate takes each device's threshold and resistance sensitivities times the kit's Pelgrom sigma; the run record of python -m lofvf.mismatch (runs/mismatch_<short>.md) holds it against 300 samples of the mc bench at one corner.

Every binding row and role is met with its margin, and every binding yield row is confirmed. Every stretch item is met too.
