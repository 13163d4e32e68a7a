# Hand start on sky130

`python -m lofvf.sizing.hand signoff/fvf_sky130.toml --kit sky130 --jobs 2 --record runs/hand_start_sky130.md` computed the start in 8.3 s, simulated it at every corner of the configuration in 53.7 s and ran the saturation check, 63.8 s in all. The hand figures are worked at tt_low; the simulated ones are the schematic netlist's with the start's sizes.

## Values

| variable | value |
|---|---|
| pair.fingers | 7 |
| pair.length | 2.5 |
| cascodes.fingers | 32 |
| cascodes.length | 1.03 |
| sinks.fingers | 2 |
| sinks.length | 3.93 |
| sink_cascode.fingers | 5 |
| sink_cascode.length | 0.55 |
| shift_source.fingers | 2 |
| shift_sink.fingers | 1 |
| shift_sink.length | 3.21 |
| reference.fingers | 16 |
| reference.length | 0.55 |
| shunt.fingers | 2 |
| shunt.length | 0.3 |
| common_gate.fingers | 16 |
| common_gate.length | 0.55 |
| pull_up.fingers | 10 |
| pull_up.length | 0.98 |
| bias.M10.fingers | 1 |
| bias.M10.length | 0.98 |
| bias.M11.fingers | 2 |
| bias.M11.length | 3.93 |
| bias.M13.fingers | 1 |
| bias.M13.length | 1.67 |
| bias.M14.fingers | 1 |
| bias.M14.length | 5.49 |
| rd.length | 60 |
| rz.length | 13.5 |
| cz.fingers | 7 |
| cz.length | 12.86 |
| c1.side | 16.5 |
| mr.fingers | 1 |
| mr.length | 20 |

## Rules

- Lengths past a table's longest keep that table's gm/ID, VGS and VDSsat, with ID and the conductances per finger scaled as the longest length over L; `make lut` was not extended.
- The VGS shift and VDSsat ratio of each model at ff_hot, ss_cold and fs_hot come from one ngspice operating point per model and corner at the density of gm/ID = 12 /V, L = 1 um, against its table; the junction and overlap capacitance per um, cgg per um2 and the resistance of res_high_po_0p35 come from the same probe at tt_low.
- Pelgrom coefficients are the kit's sw_mm_vth0 values, read from its models_global.spice.
- A device whose wanted size the spec cannot reach takes the nearest count it allows, and says so in its notes: M13 and M14 at one 5.5 um finger (2.5 um and 1 um wide in the hand-sized table), the cascodes and M6 at their most fingers, and every table-sized device on the tables' finger width.
- The offset row's hand figure is the mismatch sigma; the simulated offset is the systematic part alone, so the two are not compared as a ratio.

## Predicted and simulated

| row | hand | tt | tt_low | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs | fs_hot | simulated over hand |
|---|---|---|---|---|---|---|---|---|---|---|---|
| gain (V/V) | 0.9727 | 0.971 | 0.9669 | 0.9705 | 0.9634 | 0.9678 | 0.967 | 0.9686 | 0.9618 | 0.9641 | 0.99 to 1.00 |
| rout (ohm) | 205.2 | 192.9 | 179 | 214.7 | 94.33 | 275.1 | 172.5 | 133.7 | 219.5 | 281.3 | 0.46 to 1.37 |
| bw (MHz) | 19.51 | 25.55 | 24.61 | 21.53 | 35.37 | 15.73 | 27.87 | 27.27 | 21.66 | 17.17 | 0.81 to 1.81 |
| peaking (dB) | 1.434 | 0.5339 | 0.5523 | 0.5585 | 1.138 | 0.8082 | 0.5297 | 0.538 | 0.5783 | 0.6628 | 0.37 to 0.79 |
| sr_rise (V/us) | 8.728 | 11.13 | 10.71 | 10.25 | 14.31 | 8.163 | 11.06 | 11.65 | 9.676 | 8.55 | 0.94 to 1.64 |
| sr_fall (V/us) | 16.15 | 26.87 | 24.95 | 20.78 | 38.26 | 15.33 | 30.2 | 28.5 | 21.54 | 16.2 | 0.95 to 2.37 |
| iq (uA) | 67.5 | 70.65 | 68.89 | 70.04 | 66.51 | 71.82 | 70.2 | 68.27 | 69.69 | 72.42 | 0.99 to 1.07 |
| offset (mV) | 5.564 | -5.639 | -1.475 | -3.263 | 5.179 | -8.971 | -5.313 | 0.5402 | -3.777 | -10.42 | sigma against systematic, no ratio |

## Saturation

| corner | device | role | VDS (V) | VDSsat (V) | margin (mV) |
|---|---|---|---|---|---|
| ss_cold | M5 | saturated | 0.088 | 0.069 | +20 |
| fs | M5 | saturated | 0.116 | 0.087 | +30 |
| fs_hot | M2C | cascode | 0.160 | 0.090 | +20 |

Devices with 30 mV of margin or more at every corner are left out of the table above.

## Working

```
row              hand unit   working
gain           0.9727 V/V    gmb1 / (gmb1 + gds12 + G5) = 30.34 / (30.34 + 0.767 + 83.32n) uS
rout            205.2 ohm    1 / (gmb1 gm3 |Zx|), gm3 = 511 uS, |Zx| = 314 kohm
bw              19.51 MHz    closed loop gmb1 Zx (gm3 + gm9 C1 / (C1 + cgg9)) / (s CL), fc = 12.1 MHz, poles 52.9 MHz at x and 53.4 MHz at M1C's source
peaking         1.434 dB     the same closed loop's largest rise, at 5.94 MHz; damping 1.04 from the x pole alone
sr_rise         8.728 V/us   class-AB peak (I9,peak - I1 - I2 - I15) / CL, I9,peak = 65.2 uA at VSG9 + 33 mV; class-A floor 5.69 V/us
sr_fall         16.15 V/us   class AB, so the small-signal edge: 0.6 vstep over the 20 to 80 % time of the closed loop's step response
iq               67.5 uA     ibias + I10 + I13 + I9 = 10.0 + 5.0 + 2.50 + 50.0
offset          5.564 mV     mismatch sigma: pair 4.44 mV, sinks 3.35 mV, against 10.7 mV total

device  I (uA)  L (um)   nf  gm/ID    VDS    VBS  gm (uS) gmb (uS) gds (uS)  VDSsat  notes
M1       10.00    2.50   14   12.1  0.193  0.000   121.22    30.34    7.165   0.121  
M1C      10.00    1.03   32   16.9  0.462 -0.188   169.43    39.19    5.330   0.060  45.9 fingers wanted, the spec allows 32
M2       10.00    2.50   14   12.1  0.188  0.000   120.83    30.23    7.839   0.121  
M15       1.53    2.50    2   12.3  0.557  0.000    18.82     4.71    0.121   0.121  
M2C      10.00    1.03   32   16.9  0.462 -0.188   169.43    39.19    5.330   0.060  
M5        5.00    3.93    4   16.9  0.117  0.000    84.29    16.85    6.164   0.089  
M12       5.00    3.93    4   17.5  0.470  0.000    87.47    17.43    0.587   0.086  
M4       10.00    3.93    8   17.5  0.537  0.000   174.87    34.84    1.152   0.086  
M7       10.00    3.93    8   17.5  0.537  0.000   174.87    34.84    1.152   0.086  
M16       1.53    3.21    1   17.5  0.470  0.000    26.76     5.33    0.180   0.086  
M3       28.47    0.30    2   18.0  1.120  0.000   511.04   117.18    6.309   0.079  
M10       5.00    0.98    1    9.7  0.609  0.000    48.28    10.90    1.266   0.163  
M9       50.00    0.98   10    9.6  0.480  0.000   481.63   108.78   14.738   0.165  
M11       5.00    3.93    4   17.4  0.993  0.000    87.13    17.35    0.541   0.085  
M6       10.00    0.55   32   25.8  0.188 -0.502   257.65    38.72    5.813   0.047  37.7 fingers wanted, the spec allows 32
M8       10.00    0.55   32   25.8  0.483 -0.502   258.10    38.85    3.833   0.047  
M5C       5.00    0.55   10   24.6  0.353 -0.117   123.10    21.35    2.064   0.047  
M14       2.50    5.49    1   12.7  0.570  0.000    31.65     6.15    0.202   0.130  1 um wide in the hand-sized table, 5.5 um here, the least the spec allows
M13       2.50    1.67    1   10.2  1.030  0.000    25.51     6.03    0.260   0.156  2.5 um wide in the hand-sized table, 5.5 um here, the least the spec allows

gain budget: 1/0.918 - 1 = 0.0893 of gmb1, half to gds1 and half to gds12 + G5
pair: L1 = 2.5 um, the shortest with gds1/gmb1 <= 0.0447; sigma 7.57 mV after the systematic share, 80% of its variance over M1 and M2 at gm1/gmb1 = 4.00 with A = 10.89 mV um, so W L >= 83 um2; M1 starts at 12 /V, widened to that area, and runs at 12.1 /V
cascodes: gm/ID = 17.5 /V as drawn and RD chosen for the replica at ff_hot and fs_hot, where VSG2 is 0.336 and 0.282 V: M2 and M2C are 18 mV short of their margins, the least shortfall found
level shift: M15, 2 finger(s) of M2 at VSD = VSG2, carries I15 = 1.53 uA, so g sits I15 RD = 93 mV above vcp, where M2 needs 110 mV at its worst hot corner
currents: I1 = I4 = 10.0 uA and I2 = I5 + I12 = 10.0 uA from the sinks' ratio to M7 at ibias; class-A floor I9 = I1 + I2 + I15 + CL SR = 10.0 + 10.0 + 1.53 + 5 pF x 6.41 V/us (the row's 5 V/us over 0.78, for what extraction takes) = 53.6 uA, past the 53.5 uA that the iq row leaves with 7% of room for the hot corners, so capped at 10 copies of I10 = 50.0 uA; I3 = I9 - I1 - I2 - I15 = 28.5 uA; I13 = I10/2
RD = (VSG2C + VDSsat2 + 25 mV - VSG2, at the worse of ff_hot and fs_hot) / I15 = 60.7 kohm; VSD1 = VSD2 = VSG2 + I15 RD - VSG2C = 0.188 V at tt
M16: one finger of the sinks at L = 3.93 um x 1.25 / 1.53 uA = 3.21 um takes I15 out of vcp
sinks: gm/ID = 16 /V, the lowest with M12 and M5 saturated at ss_cold (VDS 0.256 and 0.117 V) and room for M6 over M4 under the highest gm/ID of M3; L from gds12/gmb1 <= 0.0447 gives 1.02 um; M7's error reaches M1 and M2 alike and is left out, so M4, M5 and M12 need W L >= 72 um2 per unit of M5 (A = 5.456 mV um); past 3 um, ID and gds per finger fall as 1/L at that table's gm/ID and VDSsat
shunt: gm/ID = 17.5 /V, the highest with VGS3 - VGS4 over VDSsat6 + 75 mV at ff_hot and ss_cold; L3 = 0.3 um for gm/gds >= 30
pull-up: one finger of M10 per I10 at gm/ID = 9.7 /V, the highest with gm/gds >= 30, M9 saturated by 100 mV at ff_hot and M11 at ss_cold; M9 is 10 fingers of M10 at L = 0.98 um
RZ: between 12.4 um (bandwidth 1.5 x 12 MHz) and 14.6 um (peaking 1.6 dB), their geometric mean: RZ = 14.4 kohm with Cx = 209 fF (cgg3 18 fF, C1 in series with cgg9 186 fF, drains of M1C and M6 52 fF from the probe's junction and overlap per um); crossover gm3 gmb1 RZ / (2 pi CL) = 12.1 MHz, pole 1/(2 pi RZ Cx) = 52.9 MHz, damping 1.04; CZ = 4 / (2 pi RZ fc) = 3.65 pF at 7.37 fF/um2
common gate: gm/ID = 26 /V; L6 = 0.55 um, the shortest with rout under 267 ohm: Rx = ro6 + (gm6 + gmb6) ro6 / gm4 + 1/gm4 = 469 kohm, |Zx| at 100 kHz = 314 kohm; M8 copies M6, so VDS4 = VGS7
replica sink cascode: gm/ID = 24.6 /V, so vbn = VDS5 + VGS5C = 0.570 V with VDS5 = 0.117 V, at most VDS12 and with M5C saturated at ss_cold; M14 and M13 take 2.50 uA at one finger, so their lengths set it
MR at its longest length, for the most resistance on its one finger
rising edge: x falls by M3's overdrive VGS3 - VT3 = 43 mV, within M6's headroom VGS3 - VGS4 - VDSsat6 = 142 mV; C1 / (C1 + cgg9) = 0.75 of it raises VSG9 by 33 mV, so M9 peaks at 65.2 uA and (I9,peak - I1 - I2 - I15) / CL = 8.73 V/us at tt_low (8.73 V/us at fs_hot, 65.2 uA); the class-A floor (I9 - I1 - I2 - I15) / CL is 5.69 V/us
```
