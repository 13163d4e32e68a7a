# Crossing corners of the sky130 follower

The dc, ac and slew benches were run once on the extracted netlist of the first-cut layout at sixteen corners that cross the specification's ranges of process, supply, temperature and passives, with `signoff sim` on a configuration that adds these corners to the locked ones (written under build/, not committed). Mid-input is 0.70 of the supply at every corner, as in the locked corners.

| corner | definition | gain | rout (ohm) | bw (MHz) | peaking (dB) | sr_rise (V/us) | sr_fall (V/us) | settle (mV) | iq (uA) | offset (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_nom | ss, 1.8 V, -40 C, high R and C | 0.976 | 93 | 30.4 | 0.72 | 11.3 | 38.9 | 0.015 | 58.1 | 6.6 |
| ss_hot_nom | ss, 1.8 V, 125 C, high R and C | 0.978 | 187 | 19.4 | 0.96 | 8.4 | 21.7 | 0.005 | 60.4 | 2.4 |
| ff_hot_nom | ff, 1.8 V, 125 C, low R and C | 0.972 | 229 | 17.3 | 0.40 | 7.6 | 17.9 | 0.009 | 62.9 | -11.1 |
| ff_cold_low | ff, 1.6 V, -40 C, low R and C | 0.966 | 139 | 25.5 | 0.22 | 9.5 | 29.3 | 0.015 | 59.0 | 6.6 |
| tt_hot | tt, 1.6 V, 125 C | 0.969 | 217 | 17.7 | 0.40 | 7.7 | 18.3 | 0.005 | 60.2 | 2.1 |
| tt_cold | tt, 1.6 V, -40 C | 0.969 | 107 | 27.8 | 0.26 | 10.2 | 32.7 | 0.022 | 57.7 | 8.4 |
| ss_hot_lowrc | ss, 1.6 V, 125 C, low R and C | 0.962 | 227 | 15.0 | 0.48 | 7.0 | 15.2 | 0.018 | 59.1 | 5.4 |
| ff_hot_highrc | ff, 1.6 V, 125 C, high R and C | 0.972 | 210 | 19.5 | 1.21 | 8.2 | 20.8 | 0.002 | 61.6 | -5.4 |
| ss_cold_lowrc | ss, 1.6 V, -40 C, low R and C | 0.961 | 98 | 25.1 | 0.20 | 9.1 | 27.8 | 0.048 | 56.3 | 11.3 |
| ff_cold_highrc | ff, 1.8 V, -40 C, high R and C | 0.977 | 124 | 30.4 | 1.36 | 11.2 | 39.8 | 0.002 | 60.8 | 3.2 |
| sf_hot | sf, 1.6 V, 125 C | 0.973 | 182 | 18.3 | 0.43 | 7.9 | 20.2 | 0.006 | 58.8 | 5.9 |
| sf_cold | sf, 1.6 V, -40 C | 0.960 | 75 | 30.0 | 0.05 | 9.8 | 36.7 | 0.010 | 55.8 | 10.8 |
| fs_hot | fs, 1.6 V, 125 C | 0.953 | 260 | 17.2 | 0.32 | 7.4 | 16.1 | 0.013 | 62.5 | -21.4 |
| fs_cold | fs, 1.6 V, -40 C | 0.962 | 149 | 25.7 | 0.40 | 9.5 | 27.9 | 0.027 | 59.5 | 6.3 |
| sf_nom_highrc | sf, 1.8 V, 27 C, high R and C | 0.978 | 121 | 25.9 | 0.97 | 10.1 | 32.4 | 0.008 | 58.8 | 5.6 |
| fs_nom_lowrc | fs, 1.8 V, 27 C, low R and C | 0.968 | 190 | 20.0 | 0.32 | 8.3 | 20.8 | 0.008 | 62.0 | -1.2 |

Every binding row holds at every crossing corner on nominal devices. The offset is closest to its limit at fs_hot (-21.4 mV), where the fast PMOS leaves the least VSG for the cascoded replica diode, as at ff_hot (its operating point was not tabulated at fs_hot). The mismatch bench was then run there and at ff_hot_nom with 40 samples (`signoff sim ... mc --corner fs_hot --samples 40`):

| corner | offset range (mV) | offset sigma (mV) | passing samples |
|---|---|---|---|
| fs_hot | -30.5 to -7.6 | 5.5 | 33 of 40 (0.825) |
| ff_hot_nom | -20.4 to 2.8 | 5.6 | 40 of 40 |

fs_hot is not one of the yield row's corners, but a block that yields 0.825 there is short of the row's 0.90. The case stands as a listed miss on the pending list under `lofvf:crossings:sky130` until the replica headroom at hot, fast PMOS corners is reworked.

fs_hot has since become a corner of `signoff/fvf_sky130.toml`, with its own yield row. On the layout extracted with wire resistance, `signoff sim signoff/fvf_sky130.toml BENCH --corner fs_hot` gave an offset of -21.8 mV, gain 0.952, rout 269 ohm, bandwidth 16.9 MHz, sr_rise 7.3 and sr_fall 15.7 V/us, and a start-up error of 21.8 mV, and the mismatch bench with 40 samples passed 32 (0.80, offset sigma 5.45 mV). On the schematic it passed 30 of 40 (0.75). The saturation check puts M2C at fs_hot 66 mV into its linear region, which is where the offset comes from.

## On the sized layout

The same crossings were run again on the extracted netlist of the layout of the sizing of `lofvf size` (run size_sky130_seed7_200, `make schematic netlist layout`), with `signoff sim runs/crossings_sky130.toml dc`, `ac` and `slew`, each over every corner of that configuration, which adds fifteen of these corners to the configuration's nine (fs_hot is one of the nine). Wire resistance is extracted with the capacitance (`parasitics = "rc"`), which the first-cut runs above did not have.

| corner | definition | gain | rout (ohm) | bw (MHz) | peaking (dB) | sr_rise (V/us) | sr_fall (V/us) | settle (mV) | iq (uA) | offset (mV) | input range (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_nom | ss, 1.8 V, -40 C, high R and C | 0.964 | 155 | 21.5 | 0.03 | 11.1 | 18.7 | 0.007 | 67.7 | 3.8 | 38.1 |
| ss_hot_nom | ss, 1.8 V, 125 C, high R and C | 0.968 | 253 | 15.4 | 0.07 | 8.6 | 12.9 | 0.004 | 71.1 | 0.2 | 35.8 |
| ff_hot_nom | ff, 1.8 V, 125 C, low R and C | 0.965 | 292 | 13.5 | 0.11 | 7.6 | 11.4 | 0.004 | 73.9 | -5.7 | 36.1 |
| ff_cold_low | ff, 1.6 V, -40 C, low R and C | 0.949 | 218 | 17.9 | 0.06 | 9.0 | 15.2 | 0.011 | 68.6 | 5.4 | 30.8 |
| tt_hot | tt, 1.6 V, 125 C | 0.952 | 293 | 13.9 | 0.07 | 7.3 | 11.1 | 0.023 | 70.8 | 2.9 | 27.9 |
| tt_cold | tt, 1.6 V, -40 C | 0.951 | 177 | 19.5 | 0.04 | 9.7 | 16.5 | 0.015 | 67.2 | 7.3 | 30.7 |
| ss_hot_lowrc | ss, 1.6 V, 125 C, low R and C | 0.949 | 282 | 12.3 | 0.14 | 6.8 | 10.1 | 0.027 | 69.6 | 5.1 | 27.5 |
| ff_hot_highrc | ff, 1.6 V, 125 C, high R and C | 0.954 | 299 | 15.0 | 0.03 | 7.8 | 11.9 | 0.017 | 72.3 | -0.3 | 28.2 |
| ss_cold_lowrc | ss, 1.6 V, -40 C, low R and C | 0.947 | 155 | 18.1 | 0.08 | 9.4 | 15.5 | 0.004 | 65.7 | 10.1 | 30.0 |
| ff_cold_highrc | ff, 1.8 V, -40 C, high R and C | 0.964 | 203 | 21.3 | 0.09 | 10.8 | 18.7 | 0.003 | 70.6 | -0.3 | 38.9 |
| sf_hot | sf, 1.6 V, 125 C | 0.962 | 239 | 15.0 | 0.09 | 8.2 | 12.5 | 0.029 | 69.5 | 6.0 | 31.6 |
| sf_cold | sf, 1.6 V, -40 C | 0.954 | 127 | 21.8 | 0.02 | 10.7 | 19.1 | 0.068 | 65.4 | 9.6 | 30.7 |
| fs_hot | fs, 1.6 V, 125 C | 0.920 | 375 | 12.4 | 0.03 | 6.1 | 9.5 | 0.020 | 73.0 | -5.6 | 23.4 |
| fs_cold | fs, 1.6 V, -40 C | 0.932 | 253 | 17.6 | 0.03 | 8.2 | 14.0 | 0.004 | 68.8 | 5.3 | 26.7 |
| sf_nom_highrc | sf, 1.8 V, 27 C, high R and C | 0.969 | 180 | 19.7 | 0.12 | 10.4 | 17.3 | 0.003 | 69.2 | 3.0 | 40.2 |
| fs_nom_lowrc | fs, 1.8 V, 27 C, low R and C | 0.958 | 265 | 14.5 | 0.09 | 7.9 | 12.2 | 0.003 | 72.1 | -4.1 | 34.0 |

Every binding row holds at every crossing corner on nominal devices. The least margins are the gain (0.920 at fs_hot), rout (375 ohm at fs_hot), sr_rise (6.09 V/us at fs_hot) and bw (12.3 MHz at ss_hot_lowrc). The offset stays within -5.7 to +10.1 mV, and at fs_hot it is -5.6 mV where the first cut had -21.4 mV. The mismatch bench at fs_hot gives 40 of 40 passing samples after extraction in `signoff run signoff/fvf_sky130.toml` (row yield_fs_hot); it was not run at the other crossings. The input range, a stretch row, runs from 23.4 % (fs_hot) to 40.2 % against 50 %.

## On the layout with the level shift

The crossings were run again on the extracted netlist of the committed design, which has the level shift in the replica (M15, RD and M16) and the sizes of `lofvf size` run size_sky130_started_seed7_150. The layout was built with `make netlist layout KIT=sky130`, and `signoff run runs/crossings_sky130.toml --only lvs,pex` matched it (24 devices and 5 ports) and extracted 1087 fF and 16874 resistors of wiring with a cell area of 11470 um2 as the sign-off reports it. The benches were then run with `signoff sim runs/crossings_sky130.toml dc ac slew -j 3 --out build/cross/layout_ls`, over every corner of that configuration. `signoff sim` extracts the layout again in its own folder and simulates that netlist, with wire resistance and capacitance (`parasitics = "rc"`). The mc and startup benches were not run at the crossings.

| corner | definition | gain | rout (ohm) | bw (MHz) | peaking (dB) | sr_rise (V/us) | sr_fall (V/us) | settle (mV) | iq (uA) | offset (mV) | input range (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_nom | ss, 1.8 V, -40 C, high R and C | 0.963 | 180 | 25.7 | 1.48 | 11.4 | 19.5 | 0.036 | 61.2 | 6.3 | 37.6 |
| ss_hot_nom | ss, 1.8 V, 125 C, high R and C | 0.968 | 300 | 17.5 | 0.82 | 8.7 | 13.4 | 0.009 | 64.5 | 2.1 | 35.9 |
| ff_hot_nom | ff, 1.8 V, 125 C, low R and C | 0.964 | 354 | 15.2 | 0.26 | 7.4 | 11.5 | 0.003 | 66.8 | -2.1 | 36.2 |
| ff_cold_low | ff, 1.6 V, -40 C, low R and C | 0.950 | 257 | 21.2 | 0.19 | 8.8 | 15.3 | 0.015 | 61.6 | 8.6 | 30.9 |
| tt_hot | tt, 1.6 V, 125 C | 0.955 | 343 | 15.9 | 0.21 | 7.4 | 11.5 | 0.041 | 64.1 | 5.2 | 28.0 |
| tt_cold | tt, 1.6 V, -40 C | 0.952 | 205 | 23.2 | 0.40 | 9.9 | 16.9 | 0.078 | 60.5 | 10.3 | 30.7 |
| ss_hot_lowrc | ss, 1.6 V, 125 C, low R and C | 0.953 | 327 | 14.0 | 0.33 | 6.7 | 10.2 | 0.070 | 63.2 | 7.9 | 27.6 |
| ff_hot_highrc | ff, 1.6 V, 125 C, high R and C | 0.957 | 351 | 16.8 | 0.89 | 8.0 | 12.5 | 0.022 | 65.4 | 2.5 | 28.3 |
| ss_cold_lowrc | ss, 1.6 V, -40 C, low R and C | 0.948 | 175 | 22.1 | 0.24 | 9.2 | 15.4 | 0.111 | 59.4 | 13.7 | 29.6 |
| ff_cold_highrc | ff, 1.8 V, -40 C, high R and C | 0.962 | 242 | 24.3 | 2.02 | 11.1 | 19.5 | 0.005 | 63.4 | 1.8 | 38.9 |
| sf_hot | sf, 1.6 V, 125 C | 0.963 | 284 | 17.2 | 0.23 | 8.1 | 12.9 | 0.054 | 63.0 | 8.6 | 31.5 |
| sf_cold | sf, 1.6 V, -40 C | 0.951 | 145 | 26.1 | 0.94 | 11.0 | 19.6 | 0.222 | 59.2 | 12.9 | 28.2 |
| fs_hot | fs, 1.6 V, 125 C | 0.934 | 414 | 14.5 | 0.15 | 6.4 | 10.0 | 0.037 | 66.2 | -0.4 | 23.8 |
| fs_cold | fs, 1.6 V, -40 C | 0.937 | 287 | 20.5 | 0.13 | 8.5 | 14.5 | 0.042 | 61.8 | 8.0 | 26.8 |
| sf_nom_highrc | sf, 1.8 V, 27 C, high R and C | 0.968 | 213 | 22.8 | 1.57 | 10.5 | 18.2 | 0.017 | 62.6 | 5.3 | 38.9 |
| fs_nom_lowrc | fs, 1.8 V, 27 C, low R and C | 0.956 | 315 | 16.7 | 0.23 | 7.7 | 12.3 | 0.004 | 65.0 | -1.6 | 34.1 |

Every binding row holds at every crossing corner on nominal devices, and at the configuration's other eight corners in the same run. The least margins over the crossings are given below, as the distance to the limit over the limit.

| row | limit | worst crossing | figure | margin |
|---|---|---|---|---|
| gain | at least 0.90 | fs_hot | 0.934 | +0.038 |
| iq | at most 80 uA | ff_hot_nom | 66.8 uA | +0.165 |
| rout | at most 500 ohm | fs_hot | 414 ohm | +0.173 |
| sr_rise | at least 5 V/us | fs_hot | 6.41 V/us | +0.282 |
| peaking | at most 3 dB | ff_cold_highrc | 2.02 dB | +0.328 |
| bw | at least 10 MHz | ss_hot_lowrc | 14.0 MHz | +0.403 |
| offset | within 25 mV | ss_cold_lowrc | 13.7 mV | +0.452 |
| settle | at most 5 mV | sf_cold | 0.222 mV | +0.956 |
| sr_fall | at least 5 V/us | fs_hot | 9.99 V/us | +0.998 |

The offset stays within -2.1 to +13.7 mV, and at fs_hot it is -0.4 mV. The peaking is highest where resistors and capacitors are high and the devices cold (2.02 dB at ff_cold_highrc, 1.57 dB at sf_nom_highrc, 1.48 dB at ss_cold_nom). On the schematic, `signoff sim runs/crossings_sky130.toml ac --schematic --corner ff_cold_highrc,ss_cold_nom,sf_nom_highrc,ff_cold_low` gave 1.56, 1.17, 1.24 and 0.86 dB at those corners, so extraction adds 0.3 to 0.5 dB at the high corners of the passives and removes 0.7 dB at ff_cold_low. The input range, a stretch row, runs from 23.8 % (fs_hot) to 38.9 % against 50 %.

### Saturation roles at the crossings

`python -m lofvf.saturation runs/crossings_sky130.toml --kit sky130 --folder build/cross/saturation` was run on the schematic netlist (build/netlist/sky130/fvf_follower.spice) at mid-input over the same twenty-four corners. It exited with status 0, so no device is short at any crossing or at any of the configuration's other corners. The margin is VDS minus VDSsat, with 50 mV more for a cascode, in mV.

| corner | M1 | M2 | M1C | M2C | M5 | M5C | M6 | least of the others |
|---|---|---|---|---|---|---|---|---|
| ss_cold_nom | +34 | +42 | +239 | +594 | +23 | +227 | +114 | M12 +337 |
| ss_hot_nom | +26 | +28 | +225 | +262 | +43 | +373 | +94 | M9 +313 |
| ff_hot_nom | +10 | +6 | +248 | +89 | +52 | +529 | +99 | M15 +172 |
| ff_cold_low | +17 | +24 | +131 | +421 | +25 | +253 | +116 | M9 +308 |
| tt_hot | +14 | +18 | +106 | +175 | +43 | +321 | +94 | M9 +240 |
| tt_cold | +24 | +34 | +121 | +507 | +22 | +176 | +114 | M12 +285 |
| ss_hot_lowrc | +7 | +13 | +109 | +258 | +39 | +261 | +92 | M9 +248 |
| ff_hot_highrc | +21 | +22 | +102 | +92 | +48 | +380 | +97 | M15 +171 |
| ss_cold_lowrc | +17 | +28 | +124 | +590 | +19 | +115 | +112 | M12 +222 |
| ff_cold_highrc | +36 | +39 | +246 | +425 | +29 | +364 | +118 | M9 +373 |
| sf_hot | +21 | +26 | +157 | +316 | +47 | +191 | +86 | M9 +258 |
| sf_cold | +29 | +40 | +169 | +647 | +27 | +42 | +105 | M12 +157 |
| fs_hot | +6 | +5 | +48 | +30 | +41 | +451 | +105 | M10 +108 |
| fs_cold | +17 | +25 | +70 | +362 | +17 | +312 | +122 | M9 +296 |
| sf_nom_highrc | +38 | +43 | +287 | +510 | +39 | +224 | +98 | M12 +362 |
| fs_nom_lowrc | +12 | +13 | +198 | +221 | +29 | +508 | +115 | M15 +298 |

Over the fifteen crossings added by the configuration, the least margins are M2 +6 mV (ff_hot_nom), M1 +7 mV (ss_hot_lowrc), M5 +17 mV (fs_cold), M5C +42 mV (sf_cold), M1C +70 mV (fs_cold) and M2C +89 mV (ff_hot_nom). The least over all twenty-four corners are M2 +5 mV and M2C +30 mV, both at fs_hot. M2C, which was 36 mV short at fs_hot on the sizing before the level shift (fvf_follower on sky130, section Operating points at ff_hot, ss_cold and fs_hot), keeps +30 mV there.
