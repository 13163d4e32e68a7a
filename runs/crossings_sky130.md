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
