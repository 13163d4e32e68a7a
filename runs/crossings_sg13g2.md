# Crossing corners of the ihp-sg13g2 follower

The dc, ac, slew and startup benches were run once on the schematic of the hand-sized first cut (`design/sg13g2/make_schematic.py` without `--sizes`, the sizes of runs/topology_sg13g2.spice) at sixteen corners that cross the specification's ranges of process, supply (1.08 and 1.2 V), temperature (-40 to 125 C) and passives, with `signoff sim runs/crossings_sg13g2.toml dc ac slew startup --schematic -j 3`. The configuration adds the corners of runs/crossings_sky130.md, with wcs for high and bcs for low resistance and capacitance, to the eight locked ones. Mid-input is 0.75 of the supply at every corner, as in the locked corners.

| corner | definition | gain | rout (ohm) | bw (MHz) | peaking (dB) | sr_rise (V/us) | sr_fall (V/us) | settle (mV) | iq (uA) | offset (mV) | startup (mV) | input range (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_nom | ss, 1.2 V, -40 C, wcs R and C | 0.994 | 183 | 28.1 | 2.19 | 14.2 | 28.5 | 0.043 | 47.9 | +4.0 | 4.04 | 43.0 |
| ss_hot_nom | ss, 1.2 V, 125 C, wcs R and C | 0.990 | 247 | 22.6 | 1.29 | 11.6 | 28.0 | 0.177 | 57.8 | +1.2 | 1.22 | 43.3 |
| ff_hot_nom | ff, 1.2 V, 125 C, bcs R and C | 0.989 | 286 | 19.8 | 1.29 | 11.1 | 26.1 | 0.035 | 67.6 | -2.5 | 2.48 | 50.7 |
| ff_cold_low | ff, 1.08 V, -40 C, bcs R and C | 0.992 | 233 | 25.6 | 1.29 | 13.3 | 24.7 | 0.014 | 52.7 | +2.4 | 2.42 | 45.2 |
| tt_hot | tt, 1.08 V, 125 C | 0.987 | 283 | 19.5 | 1.25 | 10.8 | 24.2 | 0.294 | 58.3 | -1.2 | 1.22 | 41.7 |
| tt_cold | tt, 1.08 V, -40 C | 0.992 | 212 | 26.1 | 1.69 | 13.6 | 25.3 | 0.073 | 48.1 | +3.2 | 3.17 | 41.2 |
| ss_hot_lowrc | ss, 1.08 V, 125 C, bcs R and C | 0.987 | 288 | 14.0 | 1.80 | 8.9 | 16.5 | 0.406 | 53.5 | +1.7 | 1.69 | 37.4 |
| ff_hot_highrc | ff, 1.08 V, 125 C, wcs R and C | 0.988 | 274 | 25.4 | 1.10 | 12.4 | 33.3 | 0.210 | 63.1 | -3.4 | 3.36 | 45.6 |
| ss_cold_lowrc | ss, 1.08 V, -40 C, bcs R and C | 0.992 | 193 | 20.4 | 1.62 | 11.7 | 18.5 | 0.168 | 43.7 | +4.5 | 4.46 | 37.2 |
| ff_cold_highrc | ff, 1.2 V, -40 C, wcs R and C | 0.994 | 191 | 33.0 | 2.26 | 16.2 | 37.5 | 0.006 | 57.2 | +2.1 | 2.06 | 50.1 |
| sf_hot | sf, 1.08 V, 125 C | 0.988 | 287 | 19.5 | 1.22 | 10.6 | 23.9 | 0.179 | 57.9 | +0.3 | 0.32 | 39.9 |
| sf_cold | sf, 1.08 V, -40 C | 0.992 | 222 | 25.8 | 1.63 | 13.2 | 24.4 | 0.027 | 47.7 | +3.9 | 3.89 | 39.2 |
| fs_hot | fs, 1.08 V, 125 C | 0.987 | 275 | 19.6 | 1.29 | 10.9 | 24.7 | 0.445 | 58.6 | -2.5 | 2.50 | 43.0 |
| fs_cold | fs, 1.08 V, -40 C | 0.992 | 193 | 26.5 | 1.75 | 14.0 | 26.6 | 0.155 | 48.4 | +2.4 | 2.38 | 42.6 |
| sf_nom_highrc | sf, 1.2 V, 27 C, wcs R and C | 0.992 | 221 | 27.8 | 1.50 | 13.6 | 32.0 | 0.021 | 56.0 | +3.1 | 3.13 | 45.0 |
| fs_nom_lowrc | fs, 1.2 V, 27 C, bcs R and C | 0.991 | 241 | 22.0 | 1.34 | 12.0 | 24.3 | 0.039 | 56.8 | +1.8 | 1.84 | 48.1 |

Every binding row and every own row holds at every crossing corner on nominal devices. The bandwidth is least (14.0 MHz) and the rising slew slowest (8.9 V/us) at ss_hot_lowrc, where the slow process meets the low capacitance and resistance of bcs and 125 C.

The saturation check at the same corners (`python -m lofvf.checks.saturation runs/crossings_sg13g2.toml --kit ihp-sg13g2`) finds two cases that the rows do not show.

| corner | device | VDS (V) | VDSsat (V) | margin (mV) |
|---|---|---|---|---|
| ss_hot_lowrc | M1 | 0.1449 | 0.1504 | -5.5 |
| ss_hot_lowrc | M2 | 0.1452 | 0.1503 | -5.1 |
| ss_hot_lowrc | M17 | 0.1457 | 0.1503 | -4.6 |
| ss_cold_lowrc | M1 | 0.0892 | 0.0911 | -1.9 |
| ss_cold_lowrc | M2 | 0.0908 | 0.0909 | -0.1 |
| ss_cold_lowrc | M17 | 0.0905 | 0.0909 | -0.4 |

The replica's level shift I15 RD sets VSD2, and with it VSD1 and VSD17. RD is a poly resistor, so its bcs value at 125 C takes the shift down while the slow PMOS keeps VDSsat high. The least margin at the other crossing corners is +4.9 mV (M5 at fs_hot). The gain stays 0.987 and 0.992 at these two corners, and the offset +1.7 and +4.5 mV, because M1, M2 and M17 leave saturation together. The cases stand as listed misses until the sizing holds the level shift at a slow corner with bcs resistance.
