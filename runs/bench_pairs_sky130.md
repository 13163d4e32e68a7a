# Slew and startup benches before and after the step change on sky130

The slew and startup benches were simulated with the decks of commit 5dbb4c5 (old, `tran 0.5n 9u` and `tran 5n 30u uic`) and with those of commit 2c64fec (new, `tran 0.5n 9u 0 50n` with `.option trtol=0.01` and the marker source vmark, and `tran 5n 30u 0 100n uic`), at corners tt and ss_cold, on the committed design after extraction. The worktree was made by `git -C /work/main worktree add /work/wt_pairs HEAD` at 660431d, whose design and benches are those of 2c64fec, and built with `make netlist layout KIT=sky130`. The old decks were written by `git show 5dbb4c5:benches/slew.sp` and `git show 5dbb4c5:benches/startup.sp` into benches_old/, and signoff/fvf_sky130_old.toml is signoff/fvf_sky130.toml with each deck path moved to benches_old/. Each of the eight runs was made alone, as `taskset -c 5,6,7 signoff sim signoff/fvf_sky130.toml BENCH --corner CORNER -j 1 --out build/signoff/pairs_new_BENCH_CORNER` and the same with signoff/fvf_sky130_old.toml and pairs_old_BENCH_CORNER, without `--schematic`, so each run used the netlist that Magic extracted with parasitics "rc" (15233 resistors and 705 capacitors), as signoff sim reported ("Extracted netlists"). Each run extracted the layout anew, and the eight netlists hold the same devices, resistors and capacitors with the same values, with internal node names that differ. The values below are those that ngspice wrote to each run's log, because the line that signoff sim prints rounds them to 5 significant digits. Slew rates and currents must agree within 1 %, levels and the mV figures within 0.05 mV, and each crossing time within 1 % of the time from its input edge (1 us for t20r and t80r, 5 us for t80f and t20f) to the old crossing.

### slew

| figure | corner | old | new | difference | bound | within |
| --- | --- | --- | --- | --- | --- | --- |
| t20r | tt | 1.013752 us | 1.013742 us | -0.010 ns | 0.138 ns | yes |
| t20r | ss_cold | 1.011674 us | 1.011630 us | -0.044 ns | 0.117 ns | yes |
| t80r | tt | 1.034310 us | 1.034375 us | +0.065 ns | 0.343 ns | yes |
| t80r | ss_cold | 1.027933 us | 1.027932 us | -0.001 ns | 0.279 ns | yes |
| t80f | tt | 5.010164 us | 5.010156 us | -0.008 ns | 0.102 ns | yes |
| t80f | ss_cold | 5.007979 us | 5.007970 us | -0.009 ns | 0.080 ns | yes |
| t20f | tt | 5.020294 us | 5.020315 us | +0.021 ns | 0.203 ns | yes |
| t20f | ss_cold | 5.015572 us | 5.015543 us | -0.029 ns | 0.156 ns | yes |
| high_max | tt | 1.406525 V | 1.406525 V | 0.000 mV | 0.05 mV | yes |
| high_max | ss_cold | 1.276054 V | 1.276054 V | 0.000 mV | 0.05 mV | yes |
| high_min | tt | 1.406523 V | 1.406523 V | 0.000 mV | 0.05 mV | yes |
| high_min | ss_cold | 1.276046 V | 1.276046 V | 0.000 mV | 0.05 mV | yes |
| low_max | tt | 1.116048 V | 1.116048 V | 0.000 mV | 0.05 mV | yes |
| low_max | ss_cold | 0.990131 V | 0.990130 V | -0.001 mV | 0.05 mV | yes |
| low_min | tt | 1.116045 V | 1.116045 V | 0.000 mV | 0.05 mV | yes |
| low_min | ss_cold | 0.990128 V | 0.990127 V | -0.001 mV | 0.05 mV | yes |
| sr_rise | tt | 8.478159 V/us | 8.447342 V/us | -0.363 % | 1 % | yes |
| sr_rise | ss_cold | 10.5467 V/us | 10.51888 V/us | -0.264 % | 1 % | yes |
| sr_fall | tt | 17.20573 V/us | 17.15661 V/us | -0.285 % | 1 % | yes |
| sr_fall | ss_cold | 22.5838 V/us | 22.64344 V/us | +0.264 % | 1 % | yes |
| settle_mv | tt | 0.008 mV | 0.008 mV | 0.000 mV | 0.05 mV | yes |
| settle_mv | ss_cold | 0.094 mV | 0.094 mV | 0.000 mV | 0.05 mV | yes |

### startup

| figure | corner | old | new | difference | bound | within |
| --- | --- | --- | --- | --- | --- | --- |
| out_end | tt | 1.261109 V | 1.261109 V | 0.000 mV | 0.05 mV | yes |
| out_end | ss_cold | 1.131078 V | 1.131078 V | 0.000 mV | 0.05 mV | yes |
| in_end | tt | 1.260000 V | 1.260000 V | 0.000 mV | 0.05 mV | yes |
| in_end | ss_cold | 1.120000 V | 1.120000 V | 0.000 mV | 0.05 mV | yes |
| supply_ua | tt | -6.104327e-05 A | -6.104327e-05 A | 0.000 % | 1 % | yes |
| supply_ua | ss_cold | -5.487824e-05 A | -5.488392e-05 A | +0.010 % | 1 % | yes |
| startup_mv | tt | 1.109 mV | 1.109 mV | 0.000 mV | 0.05 mV | yes |
| startup_mv | ss_cold | 11.078 mV | 11.078 mV | 0.000 mV | 0.05 mV | yes |
| startup_iq_ua | tt | 61.04327 uA | 61.04327 uA | 0.000 % | 1 % | yes |
| startup_iq_ua | ss_cold | 54.87824 uA | 54.88392 uA | +0.010 % | 1 % | yes |

### Wall seconds

Wall seconds of the whole `signoff sim` command, with the ngspice part from the times of the run folder's files. Each run spends 7 to 9 s extracting and comparing the layout before ngspice starts. The sign-off run in /work/main was running on the same machine throughout.

| bench | corner | old | new | old, ngspice | new, ngspice |
| --- | --- | --- | --- | --- | --- |
| slew | tt | 150.43 | 17.27 | 141.7 | 7.7 |
| slew | ss_cold | 155.58 | 16.89 | 145.7 | 7.7 |
| startup | tt | 57.36 | 13.70 | 48.5 | 4.4 |
| startup | ss_cold | 51.42 | 11.99 | 43.1 | 4.2 |

Every figure of both benches is within its bound at both corners.
