# Sizing run size_sky130_area_started_seed7_150

This record is written by `lofvf size specs/fvf_follower.toml --kit sky130 --vdd 1.8 --vdd-low 1.6 --seed 7 --evaluations 150 --jobs 3 --objective area --start runs/start_levelshift_sky130.toml --folder build/size_ls_area2 --record build/size_ls_area2/size_sky130_area.md --sizes build/size_ls_area2/sizes.toml`. The refinement used seed 7 and 150 of its 150 evaluations, with 3 simulations at once on a machine of 8 cores. Once every binding and stretch item held, it lowered the objective, the summed W L of the transistors and C1.

| stage | seconds |
|---|---|
| hand start | 0.0 |
| schematic's own sizes | 32.6 |
| first point | 21.2 |
| refinement | 3434.7 |
| confirmation | 35.5 |

## Start

The first point comes from the sizes of `runs/start_levelshift_sky130.toml` (`--start`), not from `lofvf.hand`, so it has no hand figures.

| row | hand | simulated, least | simulated, most | working |
|---|---|---|---|---|
| none | | | | the start gave no hand figures |

## Rows at their worst corner

| row | sized: corner | sized: value | sized: margin | schematic's own sizes: corner | value | margin |
|---|---|---|---|---|---|---|
| gain | fs_hot | 0.9403 | +0.025 | fs_hot | 0.9301 | +0.033 |
| rout | fs_hot | 310.3 | +0.179 | fs_hot | 342.5 | +0.315 |
| bw | ff_hot | 17.86 | +0.586 | ff_hot | 18.39 | +0.839 |
| peaking | ff_hot | 0.9182 | +0.494 | ss_cold | 1.909 | +0.364 |
| sr_rise | fs_hot | 9.235 | +0.647 | fs_hot | 8.88 | +0.776 |
| sr_fall | fs_hot | 15.5 | +1.900 | fs_hot | 14.22 | +1.845 |
| iq | fs_hot | 69.96 | +0.076 | fs_hot | 72.2 | +0.097 |
| offset | ss_cold | 9.85 | +0.206 | ss_cold | 11.72 | +0.531 |
| settle | ss_cold | 0.252 | +0.750 | ss_cold | 0.26 | +0.948 |
| startup | sf | 9.643 | +0.414 | ss_cold | 11.29 | +0.549 |
| startup_iq | fs_hot | 69.96 | +0.076 | fs_hot | 72.2 | +0.097 |
| saturation M1 | ff_hot | 0.1919 | +0.119 | not judged |  |  |
| saturation M2 | ff_hot | 0.1901 | +0.112 | not judged |  |  |
| saturation M15 | ff_hot | 0.3276 | +0.907 | not judged |  |  |
| saturation M1C | fs | 0.1764 | +0.455 | not judged |  |  |
| saturation M2C | ff_hot | 0.2021 | +0.478 | not judged |  |  |
| saturation M3 | ss_hot | 1.127 | +7.293 | not judged |  |  |
| saturation M4 | ff_hot | 0.4527 | +2.463 | not judged |  |  |
| saturation M6 | ss_hot | 0.2218 | +0.966 | not judged |  |  |
| saturation M5 | ss_cold | 0.1222 | +0.537 | not judged |  |  |
| saturation M5C | sf | 0.1933 | +0.990 | not judged |  |  |
| saturation M7 | ff_hot | 0.4527 | +2.463 | not judged |  |  |
| saturation M8 | ff_hot | 0.3909 | +5.262 | not judged |  |  |
| saturation M11 | ss_hot | 1.013 | +6.712 | not judged |  |  |
| saturation M12 | sf | 0.3604 | +2.568 | not judged |  |  |
| saturation M16 | sf | 0.3604 | +2.559 | not judged |  |  |
| saturation M14 | ff_hot | 0.5818 | +1.540 | not judged |  |  |
| saturation M10 | ff_hot | 0.4329 | +0.702 | not judged |  |  |
| saturation M13 | ff_hot | 1.018 | +3.185 | not judged |  |  |
| saturation M9 | ff_hot | 0.4768 | +0.876 | not judged |  |  |
| inversion CZ | ss_cold | 0.1459 | +0.459 | not judged |  |  |
| window MR | ss_cold | 8.241e+06 | +0.588 | not judged |  |  |
| yield | sf | 0.9816 | +0.001 | not judged |  |  |

The schematic's own sizes are judged on the rows alone, without the role and yield constraints.

## Stretch items

Role margins at a corner that the lock does not give, and stretch yield rows, weigh only once every binding item is met, and they decide nothing about write-back.

| item | corner | value | margin |
|---|---|---|---|
| saturation M1 | fs_hot | 0.1985 | +0.113 |
| saturation M2 | fs_hot | 0.1955 | +0.096 |
| saturation M15 | fs_hot | 0.2725 | +0.516 |
| saturation M1C | fs_hot | 0.1873 | +0.337 |
| saturation M2C | fs_hot | 0.1488 | +0.052 |
| saturation M3 | fs_hot | 1.119 | +7.196 |
| saturation M4 | fs_hot | 0.4992 | +2.806 |
| saturation M6 | fs_hot | 0.2349 | +1.087 |
| saturation M5 | fs_hot | 0.2142 | +0.629 |
| saturation M5C | fs_hot | 0.5613 | +4.012 |
| saturation M7 | fs_hot | 0.4998 | +2.799 |
| saturation M8 | fs_hot | 0.4561 | +6.272 |
| saturation M11 | fs_hot | 1.216 | +8.309 |
| saturation M12 | fs_hot | 0.7756 | +4.898 |
| saturation M16 | fs_hot | 0.7756 | +4.916 |
| saturation M14 | fs_hot | 0.6317 | +1.724 |
| saturation M10 | fs_hot | 0.3835 | +0.428 |
| saturation M13 | fs_hot | 0.968 | +2.785 |
| saturation M9 | fs_hot | 0.4794 | +0.792 |
| inversion CZ | fs_hot | 0.767 | +6.670 |
| window MR | fs_hot | 1.034e+06 | +0.948 |
| yield_fs_hot | fs_hot | 0.9995 | +0.021 |

## Quiescent current and area

| design | iq, worst corner (uA) | summed W L of transistors and C1 (um2) |
|---|---|---|
| sized | 70.0 | 1783 |
| schematic's own sizes | 72.2 | 1909 |

The input range of the finalist, a stretch row that the sizing does not judge, is 25.8 % of the supply at its least (fs_hot) and 40.0 % at its most.

## Yield: estimate and confirmation

| corner | row | estimated share | confirmed passes | samples | offset sigma, estimated (mV) | offset sigma of the samples (mV) |
|---|---|---|---|---|---|---|
| tt_low | yield | 0.989 | 38 | 40 | 7.50 | 8.57 |
| ss_hot | yield | 0.996 | 40 | 40 | 7.10 | 8.17 |
| ff_hot | yield | 0.998 | 40 | 40 | 7.27 | 8.30 |
| sf | yield | 0.982 | 37 | 40 | 7.36 | 8.47 |
| fs | yield | 0.995 | 40 | 40 | 7.64 | 8.65 |
| fs_hot | yield_fs_hot (stretch) | 0.999 | 40 | 40 | 7.22 | 8.22 |

The estimate takes each device's threshold and resistance sensitivities times the kit's Pelgrom sigma; the run record of python -m lofvf.mismatch (runs/mismatch_<short>.md) holds it against 300 samples of the mc bench at one corner.

Every binding row and role is met with its margin, and every binding yield row is confirmed. Every stretch item is met too.
