# Hand start on sky130

`python -m lofvf.hand signoff/fvf_sky130.toml --kit sky130 --jobs 2 --record runs/hand_start_sky130.md` computed the start in 11.3 s, simulated it at every corner of the configuration in 71.6 s and ran the saturation check, 87.1 s in all. The hand figures are worked at tt_low; the simulated ones are the schematic netlist's with the start's sizes.

## Values

| variable | value |
|---|---|
| pair.fingers | 7 |
| pair.length | 2 |
| cascodes.fingers | 32 |
| cascodes.length | 0.99 |
| sinks.fingers | 2 |
| sinks.length | 4.5 |
| sink_cascode.fingers | 6 |
| sink_cascode.length | 0.5 |
| reference.fingers | 16 |
| reference.length | 0.5 |
| shunt.fingers | 1 |
| shunt.length | 0.3 |
| common_gate.fingers | 16 |
| common_gate.length | 0.5 |
| pull_up.fingers | 8 |
| pull_up.length | 0.94 |
| bias.M10.fingers | 1 |
| bias.M10.length | 0.94 |
| bias.M11.fingers | 2 |
| bias.M11.length | 4.5 |
| bias.M13.fingers | 1 |
| bias.M13.length | 1.68 |
| bias.M14.fingers | 1 |
| bias.M14.length | 8 |
| rd.length | 10 |
| rz.length | 37.3 |
| cz.fingers | 3 |
| cz.length | 12.81 |
| c1.side | 13.9 |
| mr.fingers | 1 |
| mr.length | 20 |

## Rules

- Lengths past the tables' longest (2 um) keep the 2 um table's gm/ID, VGS and VDSsat, with ID and the conductances per finger scaled as 2/L; `make lut` was not extended.
- The VGS shift and VDSsat ratio of each model at ff_hot and ss_cold come from one ngspice operating point per model and corner at the density of gm/ID = 12 /V, L = 1 um, against its table; the junction and overlap capacitance per um, cgg per um2 and the resistance of res_high_po_0p35 come from the same probe at tt_low.
- Pelgrom coefficients are the kit's sw_mm_vth0 values, passed in as a parameter until the mismatch module reads them.
- A device whose wanted size the spec cannot reach takes the nearest count it allows, and says so in its notes: M13 and M14 at one 5 um finger (2.5 um and 1 um wide in the hand-sized table), the cascodes and M6 at their most fingers, and M4 on the 5 um finger grid (5.2 um fingers in the hand-sized table).
- The offset row's hand figure is the mismatch sigma; the simulated offset is the systematic part alone, so the two are not compared as a ratio.

## Predicted and simulated

| row | hand | tt | tt_low | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs | fs_hot | simulated over hand |
|---|---|---|---|---|---|---|---|---|---|---|---|
| gain (V/V) | 0.9777 | 0.9658 | 0.9583 | 0.9615 | 0.9563 | 0.9582 | 0.961 | 0.9625 | 0.9486 | 0.9475 | 0.97 to 0.99 |
| rout (ohm) | 245.2 | 234.2 | 232.4 | 259.2 | 131.6 | 327.3 | 223.4 | 170.2 | 288.9 | 348.2 | 0.54 to 1.42 |
| bw (MHz) | 17.74 | 24.1 | 23.27 | 20.61 | 30.8 | 17.26 | 26.4 | 25 | 21.25 | 17.79 | 0.97 to 1.74 |
| peaking (dB) | 1.666 | 0.9417 | 0.8685 | 1.306 | 1.202 | 1.021 | 0.6272 | 0.9331 | 0.8428 | 0.9934 | 0.38 to 0.78 |
| sr_rise (V/us) | 6 | 11.65 | 11.18 | 10.52 | 14.53 | 9.009 | 11.89 | 12.23 | 10.04 | 8.982 | 1.50 to 2.42 |
| sr_fall (V/us) | 14.48 | 27.88 | 25.08 | 20.53 | 33.42 | 18.28 | 32.31 | 28.59 | 21.25 | 16.7 | 1.15 to 2.31 |
| iq (uA) | 57.5 | 59.82 | 58.34 | 59.3 | 56.38 | 60.89 | 59.47 | 57.81 | 59.05 | 61.47 | 0.98 to 1.07 |
| offset (mV) | 6.121 | -9.441 | -4.621 | -6.431 | 2.555 | -15.85 | -9.386 | -1.606 | -8.293 | -22.45 | sigma against systematic, no ratio |

## Saturation

| corner | device | role | VDS (V) | VDSsat (V) | margin (mV) |
|---|---|---|---|---|---|
| tt | M1 | saturated | 0.142 | 0.117 | +24 |
| tt | M2 | saturated | 0.141 | 0.119 | +22 |
| tt_low | M1 | saturated | 0.138 | 0.118 | +20 |
| tt_low | M2 | saturated | 0.140 | 0.118 | +22 |
| ss_hot | M1 | saturated | 0.158 | 0.139 | +19 |
| ss_hot | M2 | saturated | 0.158 | 0.140 | +18 |
| ss_cold | M1 | saturated | 0.117 | 0.091 | +25 |
| ff_hot | M1 | saturated | 0.161 | 0.152 | +8 |
| ff_hot | M2 | saturated | 0.153 | 0.155 | -1 |
| ff_hot | M2C | cascode | 0.155 | 0.089 | +17 |
| ff_cold | M1 | saturated | 0.124 | 0.104 | +20 |
| ff_cold | M2 | saturated | 0.124 | 0.105 | +19 |
| sf | M1 | saturated | 0.131 | 0.107 | +24 |
| sf | M2 | saturated | 0.136 | 0.108 | +28 |
| fs | M1 | saturated | 0.145 | 0.130 | +14 |
| fs | M2 | saturated | 0.145 | 0.132 | +14 |
| fs_hot | M1 | saturated | 0.167 | 0.158 | +9 |
| fs_hot | M2 | saturated | 0.154 | 0.162 | -8 |
| fs_hot | M2C | cascode | 0.100 | 0.096 | -46 |

Devices with 30 mV of margin or more at every corner are left out of the table above.

## Working

```
row              hand unit   working
gain           0.9777 V/V    gmb1 / (gmb1 + gds12 + G5) = 29.76 / (29.76 + 0.664 + 14.30n) uS
rout            245.2 ohm    1 / (gmb1 gm3 |Zx|), gm3 = 327 uS, |Zx| = 420 kohm
bw              17.74 MHz    closed loop gmb1 Zx gm3 / (s CL), fc = 11.8 MHz, poles 27.1 MHz at x and 61.0 MHz at M1C's source
peaking         1.666 dB     the same closed loop's largest rise, damping 0.76 from the x pole alone
sr_rise             6 V/us   class-A floor (I9 - I2) / CL, before C1's boost
sr_fall         14.48 V/us   class AB, so the small-signal edge: 0.6 vstep / (ln 4 tau) at the bandwidth
iq               57.5 uA     ibias + I10 + I13 + I9 = 10.0 + 5.0 + 2.50 + 40.0
offset          6.121 mV     mismatch sigma: pair 5.21 mV, sinks 3.21 mV, against 10.7 mV total

device  I (uA)  L (um)   nf  gm/ID    VDS    VBS  gm (uS) gmb (uS) gds (uS)  VDSsat  notes
M1       10.00    2.00   14   12.0  0.162  0.000   119.55    29.76   13.499   0.118  
M2       10.00    2.00   14   12.0  0.167  0.000   120.17    29.93   12.314   0.118  
M1C      10.00    0.99   32   17.1  0.380 -0.167   170.53    40.84    4.790   0.064  54.4 fingers wanted, the spec allows 32
M2C      10.00    0.99   32   17.1  0.380 -0.167   170.53    40.84    4.790   0.064  
M5        5.00    4.50    4   16.6  0.238  0.000    82.87    16.29    1.011   0.092  
M12       5.00    4.50    4   16.6  0.519  0.000    83.06    16.31    0.664   0.091  
M4       10.00    4.50    8   16.6  0.537  0.000   166.10    32.62    1.320   0.091  
M7       10.00    4.50    8   16.6  0.537  0.000   166.10    32.62    1.320   0.091  
M3       20.00    0.30    1   16.3  1.120  0.000   326.68    58.21    9.720   0.077  
M10       5.00    0.94    1    9.3  0.617  0.000    46.45    10.39    1.188   0.170  
M9       40.00    0.94    8    9.3  0.480  0.000   370.27    82.87   11.477   0.172  
M11       5.00    4.50    4   16.6  0.986  0.000    82.70    16.23    0.613   0.089  
M6       10.00    0.50   32   25.6  0.172 -0.529   255.66    38.15    6.117   0.047  38.3 fingers wanted, the spec allows 32
M8       10.00    0.50   32   25.6  0.490 -0.529   255.95    38.27    3.728   0.047  
M5C       5.00    0.50   12   24.9  0.335 -0.238   124.58    20.14    2.091   0.047  
M14       2.50    8.00    1   10.5  0.711  0.000    26.27     4.89    0.202   0.151  1 um wide in the hand-sized table, 5 um here, the least the spec allows
M13       2.50    1.68    1    9.7  0.889  0.000    24.30     5.63    0.268   0.162  2.5 um wide in the hand-sized table, 5 um here, the least the spec allows

currents: I1 = I4 = 10.0 uA and I2 = I5 + I12 = 10.0 uA from the sinks' ratio to M7 at ibias; I9 = I2 + CL SR = 10.0 + 5 pF x 6.0 V/us, rounded to 8 copies of I10 = 40.0 uA; I3 = I9 - I1 - I2 = 20.0 uA; I13 = I10/2
gain budget: 1/0.918 - 1 = 0.0893 of gmb1, half to gds1 and half to gds12 + G5
pair: L1 = 2 um, the shortest with gds1/gmb1 <= 0.0447; sigma 7.57 mV after the systematic share, 80% of its variance over M1 and M2 at gm1/gmb1 = 4.00 with A = 10.89 mV um, so W L >= 83 um2; M1 starts at 12 /V, widened to that area, and runs at 12.0 /V
cascodes: gm/ID = 17.9 /V and RD chosen for the replica at ff_hot, where VSG2 is 0.306 V: M2 and M2C are 15 mV short of their margins, the least shortfall found
RD = (VSG2C at ff_hot - VDSsat2C - 75 mV) / I12 = 10.9 kohm; VSD1 = VSD2 = VSG2 - VSD2C = 0.167 V at tt
sinks: gm/ID = 16 /V, the lowest with M12 and M5 saturated at ss_cold (VDS 0.321 and 0.238 V) and room for M6 over M4 under the highest gm/ID of M3; L from gds12/gmb1 <= 0.0447 gives 1 um; M7's error reaches M1 and M2 alike and is left out, so M4, M5 and M12 need W L >= 75 um2 per unit of M5 (A = 5.456 mV um); past 2 um, ID and gds per finger fall as 1/L at the 2 um table's gm/ID and VDSsat
shunt: gm/ID = 17.5 /V, the highest with VGS3 - VGS4 over VDSsat6 + 75 mV at ff_hot and ss_cold; L3 = 0.3 um for gm/gds >= 30
pull-up: one finger of M10 per I10 at gm/ID = 9.3 /V, the highest with gm/gds >= 30, M9 saturated by 100 mV at ff_hot and M11 at ss_cold; M9 is 8 fingers of M10 at L = 0.94 um
RZ: no length meets both the bandwidth and the peaking with their room for the corners, so the one with the larger of the two shortfalls least: RZ = 38.1 kohm with Cx = 154 fF (cgg3 8 fF, C1 in series with cgg9 131 fF, drains of M1C and M6 48 fF from the probe's junction and overlap per um); crossover gm3 gmb1 RZ / (2 pi CL) = 11.8 MHz, pole 1/(2 pi RZ Cx) = 27.1 MHz, damping 0.76; CZ = 4 / (2 pi RZ fc) = 1.42 pF at 7.39 fF/um2
common gate: gm/ID = 25.8 /V; L6 = 0.5 um, the shortest with rout under 267 ohm: Rx = ro6 + (gm6 + gmb6) ro6 / gm4 + 1/gm4 = 459 kohm, |Zx| at 100 kHz = 420 kohm; M8 copies M6, so VDS4 = VGS7
replica sink cascode: gm/ID = 24.9 /V, so vbn = VDS5 + VGS5C = 0.711 V with VDS5 = 0.238 V, at most VDS12 and with M5C saturated at ss_cold; M14 and M13 take 2.50 uA at one finger, so their lengths set it
MR at its longest length, for the most resistance on its one finger
```
