# Hand start on ihp-sg13g2

`python -m lofvf.sizing.hand signoff/fvf_sg13g2.toml --kit ihp-sg13g2 --jobs 8 --record runs/hand_start_sg13g2.md` computed the start in 7.8 s, simulated it at every corner of the configuration in 16.3 s and ran the saturation check, 26.1 s in all. The hand figures are worked at tt_low; the simulated ones are the schematic netlist's with the start's sizes.

## Values

| variable | value |
|---|---|
| pair.fingers | 7 |
| pair.length | 0.5 |
| cascodes.fingers | 31 |
| cascodes.length | 0.48 |
| sinks.fingers | 1 |
| sinks.length | 0.3 |
| sink_cascode.fingers | 13 |
| sink_cascode.length | 2 |
| shift_source.fingers | 2 |
| shift_sink.fingers | 1 |
| shift_sink.length | 0.3 |
| reference.fingers | 2 |
| reference.length | 0.7 |
| shunt.fingers | 1 |
| shunt.length | 0.13 |
| common_gate.fingers | 2 |
| common_gate.length | 0.47 |
| pull_up.fingers | 9 |
| pull_up.length | 0.3 |
| bias.M10.fingers | 1 |
| bias.M10.length | 0.3 |
| bias.M11.fingers | 1 |
| bias.M11.length | 0.42 |
| bias.M13.fingers | 1 |
| bias.M13.length | 0.48 |
| bias.M14.fingers | 1 |
| bias.M14.length | 4 |
| replica_copy.fingers | 7 |
| copy_cascode.fingers | 15 |
| reference_diode.fingers | 4 |
| reference_diode.length | 0.3 |
| r4.length | 40 |
| r8.length | 80 |
| rd.length | 189 |
| rz.length | 5 |
| cz.fingers | 3 |
| cz.length | 9.6 |
| c1.side | 15.4 |
| mr.fingers | 1 |
| mr.length | 10 |

## Rules

- Lengths past a table's longest (1 um on this kit) keep that table's gm/ID, VGS and VDSsat, with ID and the conductances per finger scaled as the longest length over L. Past that length the threshold that sets a current in weak inversion is not known, so the copies that must carry a set current (M8, M11, M16) stay within the tables; M5C, M14 and the pair's length may pass them.
- The VGS shift and VDSsat ratio of each model at ff_hot, ss_cold and ss_hot come from ngspice operating points of one diode per model, corner and density (gm/ID = 12, 20 and 26 /V, L = 1 um, VDS = 0.6 V) against its table, and each device of the replica, the shunt and the common gate takes them at its own gm/ID; the shared sky130 steps (pull-up, rising edge) take those at 12 /V. The junction and overlap capacitance per um and cgg per um2 come from the same probe at tt_low, and the resistance of rppd at 0.5 and 1 um width and of rhigh at 0.5 um at every worked corner.
- Pelgrom coefficients are the sigmas of the kit's delvto draws times sqrt(W L), read by lofvf.kit.models.
- The sinks, M11 and M9 carry the currents that the tables give at their drain voltages, and the start's figures at tt_low are taken at those currents.
- The start holds each device 25 mV over its VDSsat (and 50 mV more for a cascode), and M5 and M5C to half of that each, where the saturation check holds them to none.
- The offset row's hand figure is the mismatch sigma; the simulated offset is the systematic part alone, so the two are not compared as a ratio.

## Predicted and simulated

| row | hand | tt | tt_low | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs | simulated over hand |
|---|---|---|---|---|---|---|---|---|---|---|
| gain (V/V) | 0.9753 | 0.9931 | 0.9922 | 0.9897 | 0.9949 | 0.9876 | 0.9944 | 0.9926 | 0.9921 | 1.01 to 1.02 |
| rout (ohm) | 123.9 | 148.5 | 147.6 | 173.3 | 74.72 | 267.2 | 122.4 | 150.2 | 139.4 | 0.60 to 2.16 |
| bw (MHz) | 29.47 | 19.79 | 18.19 | 15.38 | 24.75 | 13.76 | 22.27 | 18.01 | 18.48 | 0.47 to 0.84 |
| peaking (dB) | 2.501 | 0.9002 | 0.991 | 1.258 | 1.119 | 1.534 | 0.7542 | 0.9537 | 1.037 | 0.30 to 0.61 |
| sr_rise (V/us) | 12.26 | 13.08 | 12.25 | 10.46 | 12.76 | 9.845 | 14.41 | 11.93 | 12.43 | 0.80 to 1.18 |
| sr_fall (V/us) | 24.02 | 23.6 | 20.7 | 18.14 | 29.84 | 14.05 | 25.72 | 20.17 | 21.59 | 0.58 to 1.24 |
| iq (uA) | 62.97 | 70.66 | 65.27 | 63.2 | 65.29 | 68.61 | 76.15 | 66.73 | 64.03 | 1.00 to 1.21 |
| offset (mV) | 4.309 | -2.296 | -2.582 | 0.3779 | -11.39 | 4.131 | -4.391 | -3.716 | -1.893 | sigma against systematic, no ratio |

The hand figure against the simulated one at tt_low, with the reason where they stand more than 25% apart:

| row | hand | simulated at tt_low | hand against it |
|---|---|---|---|
| gain (V/V) | 0.9753 | 0.9922 | -2%, within 25% |
| rout (ohm) | 123.9 | 147.6 | -16%, within 25% |
| bw (MHz) | 29.47 | 18.19 | +62%, outside 25%: the hand loop takes M1's bulk drive gmb1 (in - out) alone, while the replica holds g to out only through its own loop of M2, M2C, RD and M15 against the gates of M1, M2, M15 and M17; M1's gate drive gm1 (out - g), with gm1 five times gmb1, joins it and no hand figure takes it in |
| peaking (dB) | 2.501 | 0.991 | +152%, outside 25%: the hand loop takes M1's bulk drive gmb1 (in - out) alone, while the replica holds g to out only through its own loop of M2, M2C, RD and M15 against the gates of M1, M2, M15 and M17; M1's gate drive gm1 (out - g), with gm1 five times gmb1, joins it and no hand figure takes it in |
| sr_rise (V/us) | 12.26 | 12.25 | +0%, within 25% |
| sr_fall (V/us) | 24.02 | 20.7 | +16%, within 25% |
| iq (uA) | 62.97 | 65.27 | -4%, within 25% |
| offset (mV) | 4.309 | -2.582 | sigma against systematic: the hand figure is the mismatch sigma and the simulated one the systematic offset alone, so they are not compared |

## Rows

The binding rows of the configuration on nominal devices, each against its limit and against the limit less the spec's design margin; the yield rows need the kit's mismatch samples and are not run here.

| row | limit | meets the limit | misses the limit | meets it with the design margin |
|---|---|---|---|---|
| gain | at least 0.9 | tt, tt_low, ss_hot, ss_cold, ff_hot, ff_cold, sf, fs | none | every corner |
| rout | at most 500 | tt, tt_low, ss_hot, ss_cold, ff_hot, ff_cold, sf, fs | none | every corner |
| bw | at least 10 | tt, tt_low, ss_hot, ss_cold, ff_hot, ff_cold, sf, fs | none | every corner |
| peaking | at most 3 | tt, tt_low, ss_hot, ss_cold, ff_hot, ff_cold, sf, fs | none | every corner |
| sr_rise | at least 5 | tt, tt_low, ss_hot, ss_cold, ff_hot, ff_cold, sf, fs | none | every corner |
| sr_fall | at least 5 | tt, tt_low, ss_hot, ss_cold, ff_hot, ff_cold, sf, fs | none | every corner |
| iq | at most 80 | tt, tt_low, ss_hot, ss_cold, ff_hot, ff_cold, sf, fs | none | tt, tt_low, ss_hot, ss_cold, ff_hot, sf, fs |
| offset | -25 to 25 | tt, tt_low, ss_hot, ss_cold, ff_hot, ff_cold, sf, fs | none | every corner |
| settle | at most 5 | tt, tt_low, ss_hot, ss_cold, ff_hot, ff_cold, sf, fs | none | every corner |
| startup | at most 25 | tt, tt_low, ss_hot, ss_cold, ff_hot, ff_cold, sf, fs | none | every corner |
| startup_iq | at most 80 | tt, tt_low, ss_hot, ss_cold, ff_hot, ff_cold, sf, fs | none | tt, tt_low, ss_hot, ss_cold, ff_hot, sf, fs |

## Saturation

| corner | least margin (mV) | device | devices short |
|---|---|---|---|
| tt | +18.5 | M17 | none |
| tt_low | +12.0 | M5 | none |
| ss_hot | -7.1 | M5C | M5C (-7.1) |
| ss_cold | -2.3 | M1C | M1C (-2.3) |
| ff_hot | -10.3 | M6 | M6 (-10.3), M7 (-5.9) |
| ff_cold | +23.8 | M17 | none |
| sf | +12.1 | M17 | none |
| fs | +9.8 | M5 | none |

The margin is VDS less VDSsat, and for a cascode less another 50 mV, from the saturation check at mid-input. Every device holds at tt, tt_low, ff_cold, sf, fs; M5C at ss_hot, M1C at ss_cold, M6 at ff_hot, M7 at ff_hot fall short.

## Working

```
row              hand unit   working
gain           0.9753 V/V    gmb1 / (gmb1 + G5 + (gds3 + gds9) / (gm3 Rx)) = 40.62 / (40.62 + 738.105n + 0.291) uS, the cascoded sinks at vcp and x moving to keep M3 on the output's current
rout            123.9 ohm    1 / |gmb1 Zx (gm3 + k gm9) + gds3 + gds9|, gm3 = 367 uS, gm9 = 744 uS, |k| = 0.47 of x on vpa through C1 against MR at 100 kHz, |Zx| = 304 kohm
bw              29.47 MHz    closed loop gmb1 Zx (gm3 + gm9 C1 / (C1 + cgg9)) / (s CL), fc = 19.8 MHz, poles 40.0 MHz at x and 64.0 MHz at M1C's source
peaking         2.501 dB     the same closed loop's largest rise, at 13.99 MHz; damping 0.71 from the x pole alone
sr_rise         12.26 V/us   class-AB peak (I9,peak - I1 - I2 - I15 - I17) / CL, I9,peak = 84.0 uA at VSG9 + 43 mV; class-A floor 4.20 V/us
sr_fall         24.02 V/us   class AB, so the small-signal edge: 0.6 vstep over the 20 to 80 % time of the closed loop's step response
iq              62.97 uA     ibias + I10 + I13 + I9 = 10.0 + 5.00 + 4.32 + 43.7
offset          4.309 mV     mismatch sigma: M1 against M17 3.25 mV, M6 against M8 over R4 2.82 mV, against 10.7 mV total; M2 and the sinks drop out, since I1 follows I2 through M17

device  I (uA)  L (um)   nf  gm/ID    VDS    VBS  gm (uS) gmb (uS) gds (uS)  VDSsat  notes
M1        8.56    0.50   14   25.2  0.155  0.000   215.21    40.62    3.453   0.112  
M1C       8.56    0.48   31   28.6  0.349 -0.156   244.74    42.80    1.079   0.108  
M2        8.56    0.50   14   25.2  0.156  0.000   215.25    40.62    3.420   0.112  
M15       1.28    0.50    2   25.6  0.353  0.000    32.59     6.14    0.189   0.112  
M17       4.28    0.50    7   25.2  0.156  0.000   107.62    20.31    1.710   0.112  
M2C       8.56    0.48   31   28.6  0.349 -0.156   244.74    42.80    1.079   0.108  
M17C      4.28    0.48   15   28.6  0.349 -0.156   122.00    21.33    0.545   0.108  
M5        3.93    0.30    2   26.5  0.140  0.000   104.13    14.14    8.076   0.116  
M12       3.93    0.30    2   26.5  0.140  0.000   104.13    14.14    8.076   0.116  
M7       10.00    0.30    4   26.0  0.275  0.000   258.94    34.01   15.909   0.116  
M16       1.97    0.30    1   26.5  0.140  0.000    52.08     7.07    4.039   0.116  
M10       5.00    0.30    1   17.1  0.354  0.000    85.47    15.75    1.601   0.136  
M9       43.65    0.30    9   17.1  0.270  0.000   744.25   137.38   18.052   0.136  
M11       5.00    0.42    1   22.4  0.646  0.000   111.86    13.80    3.890   0.118  
M6        8.56    0.47    4   25.7  0.349 -0.089   219.25    26.98   10.682   0.115  
M3       20.98    0.13    1   17.5  0.810  0.000   367.38    37.46   17.286   0.134  
M8        4.28    0.70    2   24.4  0.258 -0.088   104.37    13.03    5.191   0.117  
M5C       9.84    2.00   26   27.5  0.201 -0.140   269.61    33.31   12.260   0.112  
M14       4.32    4.00    1   12.3  0.363  0.000    52.98     6.76    2.091   0.163  
M13       4.32    0.48    1   16.3  0.717  0.000    70.06    13.04    0.506   0.138  

gain budget: 1/0.918 - 1 = 0.0893 of gmb1, half to gds1 and half to the cascoded sinks at vcp
pair: L1 = 0.5 um, the shortest with gds1/gmb1 <= 0.0447; sigma 7.57 mV after the systematic share, 80% of its variance over M1 and M17 at gm1/gmb1 = 5.31 with A = 2.20 mV um, so W L >= 9 um2; M1 starts at 24 /V, widened to that area, and runs at 24.5 /V
cascodes: gm/ID = 28.2 /V as drawn and RD chosen for the replica at ff_hot and ss_hot, where VSG2 is 0.255 and 0.355 V: M2 and M2C are 11 mV short of their margins, the least shortfall found
level shift: M15, 2 finger(s) of M2 at VSD = VSG2, carries I15 = 1.50 uA, so g sits I15 RD = 152 mV above vcp, where M2 needs 164 mV at its worst hot corner
RD = (VSG2C + VDSsat2 + 25 mV - VSG2, at the worse of ff_hot and ss_hot) / I15 = 101.7 kohm; VSD1 = VSD2 = VSG2 + I15 RD - VSG2C = 0.156 V at tt
replica cascode: M2C, a diode on vcp, at the least VSG2C (0.349 V) that holds it 75 mV over its VDSsat at ff_hot, 31 fingers at L = 0.48 um, since vcp = out - VSD2 - VSG2C; M17C is 15 of them
replica stack: vcp = out - VSG2 - I15 RD must hold VDSsat5 + VDSsat5C + 50 mV + 25 mV at ss_cold and ss_hot, half the margin to each, while VSD2 = VSG2 + I15 RD - VSG2C holds M2 with its 25 mV at ff_hot and ss_hot, and M7 clears its VDSsat by 25 mV at ff_hot; 2 finger(s) of the sinks at L = 0.3 um, M5C at 27.4 /V and L = 2 um (its least VDSsat that its fingers carry), n5 = 0.1400 V and RD = 96.1 kohm (101.7 kohm for M2 alone at the nominal currents) leave the most, which leaves the worst 25 mV short of its margin (M7 +4 mV at ff_hot). M7's drain sits at its gate, so a sink at n5 carries a share of its 5.0 uA that the tables give at M7's drain voltage for the corner; n5 = vbn - VGS5C is held at every corner, both being NMOS gate voltages. Share, I2 and margins over VDSsat (and 50 mV for a cascode) by corner: tt_low 0.79 (8.56 uA), vcp 0.341 V, M2 +14, M2C +185, M5 +24, M5C +38 mV; ff_hot 0.97 (10.52 uA), vcp 0.444 V, M2 -0, M2C +27, M5 -13, M5C +107 mV; ss_cold 0.69 (7.48 uA), vcp 0.266 V, M2 +29, M2C +292, M5 +49, M5C -12 mV; ss_hot 0.83 (9.07 uA), vcp 0.346 V, M2 +8, M2C +120, M5 -11, M5C +10 mV. I1 follows I2 through M17 and M8, so the start takes I1 = I2 = 8.56 uA and I15 = 1.28 uA from here, with the sinks at gm/ID 26.5 /V; the cascoded sinks leave 790.37 nS at vcp, against half the gain budget, 1814 nS
M16: 1 finger(s) of the sinks at their length, the count nearest I15, take 1.97 uA out of n5, and M2 takes the rest of the sinks' current less I15
currents: I5 = I12 = 0.79 of ibias / 2 at the sinks' drain voltage, so I1 = I2 = 8.56 uA and I17 = I8 = I2/2 = 4.28 uA (replica stack); class-A floor I9 = I1 + I2 + I15 + I17 + CL SR = 8.6 + 8.6 + 1.28 + 4.3 + 5 pF x 6.41 V/us (the row's 5 V/us over 0.78, for what extraction takes) = 54.7 uA, past the 45.3 uA that the iq row leaves with 21% of room for the corners, so capped at 9 copies of I10 = 45.0 uA; I3 = I9 - I1 - I2 - I15 - I17 = 22.3 uA; I13 = I10/2
pull-up: one finger of M10 per I10 at gm/ID = 25.3 /V, the highest with gm/gds >= 30, M9 saturated by 100 mV at ff_hot and M11 at ss_cold; M9 is 9 fingers of M10 at L = 0.3 um
pull-up drains: M11 on the sinks' gate at 1 finger(s) and L = 0.42 um carries 5.00 uA at VDS = 0.646 V, the nearest to I10 = 5.0 uA; M9 at VSD9 = 0.270 V, under M10's 0.434 V, carries 43.7 uA where its copies of I10 make 45.0 uA, so I3 = 21.0 uA
shunt: 1 finger(s) at L3 = 0.13 um (gm/gds = 21, shorter than gm/gds >= 30 allows, since no such M3 holds x over M6's floor and this kit's threshold rises at short lengths) and gm/ID = 17.5 /V, the highest whose VGS3 at ff_hot (0.326 V at the current M3 has there) stays above I1 R4 + VDSsat6 + 75 mV = 0.326 V and at ss_cold and ss_hot under out - VSD1 - VDSsat1C - 75 mV (by 11 mV at the nearer); R4 = 40 um, the length of the least rout at DC (238 ohm with M6 at its shortest) over the lengths that leave M3 a fit
RZ: no length meets both the bandwidth and the peaking with their room for the corners, so the one with the larger of the two shortfalls least: RZ = 16.5 kohm with Cx = 241 fF (cgg3 5 fF, C1 in series with cgg9 119 fF, drains of M1C and M6 146 fF from the probe's junction and overlap per um); crossover gm3 gmb1 RZ / (2 pi CL) = 19.8 MHz, pole 1/(2 pi RZ Cx) = 40.0 MHz, damping 0.71; CZ = 4 / (2 pi RZ fc) = 1.95 pF at 12.32 fF/um2
common gate: gm/ID = 25.3 /V as a cascode; L6 = 0.47 um, the shortest with rout under 267 ohm and M6 against M8 inside the offset share that sky130 gives its sinks, 3.38 mV: Rx = ro6 (1 + (gm6 + gmb6) R4) = 331 kohm with R4 = 10.35 kohm and M1C's output resistance, |Zx| at 100 kHz = 304 kohm; M8 is half of M6's fingers at L = 0.7 um, where they carry M6's current per finger at VDS = VGS against M6's 0.349 V, and R8 twice R4's length (20.62 kohm, the ends of R8 counted once), so vcg = VGS8 + I8 R8 puts I1 = 2 I8 through M6
replica sink cascode: M5C carries I2 + I15 = 9.84 uA at gm/ID 27.5 /V, so vbn = n5 + VGS5C = 0.363 V; M14 and M13 take I13 = 4.32 uA at one finger, raised from I10/2 = 2.50 uA since M14 at its longest carries that much at vbn, so their lengths set it
MR at its longest length, for the most resistance on its one finger
rising edge: x falls by M3's overdrive ID3 / gm3 = 57 mV, within M6's headroom VGS3 - I1 R4 - VDSsat6 = 234 mV; C1 / (C1 + cgg9) = 0.75 of it raises VSG9 by 43 mV, so M9 peaks at 84.0 uA and (I9,peak - I1 - I2 - I15 - I17) / CL = 12.26 V/us at tt_low (12.26 V/us at ss_hot, 84.0 uA); the class-A floor (I9 - I1 - I2 - I15 - I17) / CL is 4.20 V/us
```
