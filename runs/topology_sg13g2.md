# Topology on ihp-sg13g2

On ihp-sg13g2 the follower keeps the sky130 arrangement with three changes. The resistor R4 takes the place of the diode M4 under the common gate M6. The gate of M6 comes from M8 over R8, which carry a copy of the replica current made by M17 and M17C beside M2 and M2C. Every replica sink (M5, M12 and M16) sits under the cascode M5C. There is no level shift between the drain of M1C and the gate of M3, and that drain is still the node x.

The netlist `runs/topology_sg13g2.spice` was typed out for this study, with sizes set by hand over operating points at the eight locked corners. On the schematic every transistor that must be saturated is saturated at mid-input at all eight corners, with at least 4.6 mV over its VDSsat (50 mV more for a cascode), and every binding row holds. Nothing is drawn, extracted or sized by `lofvf size`.

All runs below use `runs/topology_sg13g2.toml`, which includes the locked limits of ihp-sg13g2, names the study netlist as the schematic and adds the own rows settle, startup and startup_iq of the sky130 configuration with their limits. Its decks `runs/topology_sg13g2_op.sp`, `runs/topology_sg13g2_carried_op.sp` and `runs/topology_sg13g2_devices.sp` are written by `python runs/topology_sg13g2_decks.py`. Every figure here comes from `signoff sim ... --schematic`, so each simulation has the sign-off's own model lines and OSDI modules.

## Headroom of the sky130 arrangement

The hand calculation takes single transistors from the devices bench (`signoff sim runs/topology_sg13g2.toml devices --schematic --corner C`) at the currents of the design: 10 uA in M1, M2, M1C, M2C and the diode M4, 20 uA in M3, 5 uA in each replica sink and I15 = 10 uA x 10/60 = 1.67 uA in M15. The supply is 1.08 V and out = in = 0.81 V. The sizes are those of the study netlist, and M6 is 40/0.3 um as in the carried netlist below, which gives it the least VDSsat.

| quantity | device | ff_hot | ss_cold | ss_hot |
|---|---|---|---|---|
| VGS3 = x (V) | M3, 8/0.13 um, VDS 0.80 V | 0.289 | 0.523 | 0.410 |
| VGS4 (V) | M4, diode 10/0.3 um | 0.186 | 0.403 | 0.284 |
| VDSsat6 (V) | M6, 40/0.3 um | 0.150 | 0.089 | 0.145 |
| VSG2 (V), VDSsat2 (V) | M2, 60/1 um | 0.262, 0.153 | 0.463, 0.097 | 0.360, 0.154 |
| VSG2C (V), VDSsat2C (V) | M2C, diode 160/0.3 um, VSB 0.15 V | 0.200, 0.145 | 0.443, 0.086 | 0.301, 0.142 |
| VDSsat5, VDSsat5C (V) | M5 5/0.3 um, M5C 80/0.3 um | 0.157, 0.148 | 0.097, 0.088 | 0.153, 0.143 |
| RD (kohm) | rppd 0.5/140 um | 65.4 | 77.6 | 79.9 |

### Replica stack

The replica runs out, M2, the diode M2C on vcp and the sinks under M5C, with g = vcp + I15 RD. Then VSD2 = VSG2 + I15 RD - VSG2C, and vcp = 0.81 V - VSG2 - I15 RD must hold the cascoded sink, VDSsat5 + VDSsat5C + 50 mV.

| | ff_hot | ss_cold | ss_hot |
|---|---|---|---|
| I15 RD (V) | 0.109 | 0.129 | 0.133 |
| VSD2 against VDSsat2 (V) | 0.170 against 0.153, +17 mV | 0.149 against 0.097, +52 mV | 0.192 against 0.154, +38 mV |
| VSG2C against VDSsat2C + 50 mV (V) | 0.200 against 0.196, +5 mV | 0.443 against 0.136 | 0.301 against 0.192 |
| vcp against the cascoded sink (V) | 0.439 against 0.355, +84 mV | 0.218 against 0.235, -17 mV | 0.317 against 0.347, -30 mV |

At the nominal currents the replica's sink is short at both slow corners. At 125 C no single I15 fits. M2 needs VSG2 + I15 RD of at least VDSsat2 + VSG2C = 0.353 V at ff_hot, and the sink allows at most 0.81 - 0.153 - 0.143 - 0.05 = 0.464 V at ss_hot. VSG2 moves by 0.098 V between the two corners and RD by 22 % (res bcs against wcs), so I15 must be at least 1.39 uA at ff_hot and at most 1.30 uA at ss_hot. The study netlist keeps this RD, and the block leaves the nominal currents on its own: the sinks have L = 0.3 um and lose current at their low drain voltage (M5 at 0.106 V against 0.403 V on M7 at ss_cold), so I2 is 5.75 uA at ss_cold and 7.84 uA at ss_hot (table in Operating points). VSG2 and I15 RD fall with it, and M5C keeps 46.7 mV at ss_cold and 5.1 mV at ss_hot.

### Main stack

The main stack runs out, M1, M1C, x, M6 and the diode M4. The loop puts x at VGS3. M6 needs x at least VGS4 + VDSsat6 + 50 mV, and M1C needs x at most 0.81 V - VSD1 - VDSsat1C - 50 mV, with VSD1 = VSD2 from the replica and M1C the size of M2C.

| | ff_hot | ss_cold | ss_hot |
|---|---|---|---|
| least x for M6 over the diode M4 (V) | 0.385 | 0.542 | 0.479 |
| most x for M1C (V) | 0.444 | 0.525 | 0.426 |
| x = VGS3 (V) | 0.289 | 0.523 | 0.410 |
| shortfall of M6 | 96 mV | 19 mV | 69 mV |

This is finding R5 of the design review in numbers: at ff_hot x sits 96 mV under the headroom of the cascoded sink. At ss_cold and ss_hot the window itself is empty, by 17 and 53 mV, because the stack needs VSD1 + VDSsat1C + VDSsat6 + 100 mV + VGS4 = 0.827 V at ss_cold and 0.863 V at ss_hot out of 0.81 V. VGS4 alone is 0.403 V at ss_cold.

### Operating point of the carried netlist

`runs/topology_sg13g2_carried.spice` is the sky130 arrangement with the study's sizes: M6 (40/0.3 um) over the diode M4 (10/0.3 um) and biased by the reference stack M8 over M7, M12 and M16 on vcp without a cascode. `signoff sim runs/topology_sg13g2.toml op_carried dc ac --schematic -D netlist=topology_sg13g2_carried --corner ff_hot,ss_cold` gave:

| device | ff_hot VDS / VDSsat (V) | margin (mV) | ss_cold VDS / VDSsat (V) | margin (mV) |
|---|---|---|---|---|
| M6 | 0.112 / 0.150 | -87.6 | 0.107 / 0.089 | -31.8 |
| M8 | 0.146 / 0.150 | -3.5 | 0.403 / 0.088 | +314.9 |
| M5C | 0.181 / 0.148 | -16.8 | 0.160 / 0.087 | +23.2 |
| M4 | 0.184 / 0.156 | +27.8 | 0.394 / 0.092 | +301.5 |
| M1C | 0.282 / 0.145 | +86.4 | 0.214 / 0.086 | +77.9 |

The margin of a cascode (M6, M5C, M1C) is taken over VDSsat + 50 mV. The offset is -45.2 mV at ff_hot and +19.2 mV at ss_cold, and the gain 0.813 and 0.826, because M12 and M16 load vcp with 6.9 and 1.9 uS at ff_hot against gmb1 = 33 uS. That is finding R4 again: on this kit the replica sinks must all be cascoded.

## Level shifts between M1C's drain and x

With the diode M4 kept, a level shift that puts M1C's drain at y = x + VLS must place y in the window of the table above: VLS between 96 and 155 mV at ff_hot, and between 19 and 1 mV at ss_cold, which is empty. The three candidates were worked out at 2 uA with the devices bench.

| level shift | ff_hot | ss_cold |
|---|---|---|
| NMOS source follower, gate y, source x, 10/1 um at 2 uA with its own sink: y = x + VGS (0.121 V, 0.341 V) | y = 0.410 V, inside 0.385 to 0.444 V | y = 0.864 V, 0.339 V above the most for M1C and above out |
| resistor with a current from y to a sink at x: y = x + I R | 96 to 155 mV needed | the same drop, 0.11 to 0.18 V above the most for M1C (rppd adds 19 % from bcs at 125 C to wcs at -40 C) |
| PMOS level shifter, gate y, source x fed from vdd: y = x - VSG (0.271 V, 0.469 V) | y = 0.018 V | y = 0.054 V |

The follower's VGS tracks the NMOS threshold the same way as VGS3, so the shift grows by 0.22 V from ff_hot to ss_cold, where it would have to shrink by about 0.1 V even if the window there were open. No shift can mend ss_cold, where the window of the diode M4 is empty. The follower would also cost its own 2 uA sink and put a pole at x of roughly gm/Cx, about 45 uS over M3's gate (9.2 fF) and, if C1 stays on x, C1 in series with vpa (about 100 fF), which is about 65 MHz against a bandwidth of 18 to 28 MHz. That pole is an estimate and was not simulated.

## Proposed topology

The budget closes when the diode M4 leaves the stack. With R4 under M6 the least x for M6 is I1 R4 + VDSsat6 + 50 mV, and I1 R4 is at most 55 mV at 10 uA, where VGS4 was 0.19 to 0.40 V. Rx stays a defined value of the same form as on sky130, ro6 (1 + (gm6 + gmb6) R4), with R4 in the place of 1/gm4. The gate of M6 must then sit at VGS6 + I R4, which the stack M8 over M7 cannot give. M8 over R8, at half the current and twice the resistance, copies M6 and R4, and its current comes from M17 and M17C, which share gate, source, bulk and cascode gate with M2 and M2C. I1 is then a fixed ratio of I2 whatever the sinks carry, and the offset does not depend on how well the short sinks copy M7.

| device | model | W/L (um) x fingers | drain, gate, source, bulk | function |
|---|---|---|---|---|
| M1 | sg13_lv_pmos | 60/1 x 12 | m1d, g, out, in | bulk-driven input |
| M2 | sg13_lv_pmos | 60/1 x 12 | m2d, g, out, out | replica of M1 |
| M15 | sg13_lv_pmos | 10/1 x 2 | g, g, out, out | source of the level shift I15 RD |
| M1C | sg13_lv_pmos | 160/0.3 x 32 | x, vcp, m1d, out | cascode of M1 |
| M2C | sg13_lv_pmos | 160/0.3 x 32 | vcp, vcp, m2d, out | cascode of M2, a diode on vcp that closes the replica |
| RD | rppd | 0.5/140 | g to vcp | level shift I15 RD |
| M5C | sg13_lv_nmos | 80/0.3 x 16 | vcp, vbn, n5, vss | cascode of every replica sink |
| M5, M12 | sg13_lv_nmos | 5/0.3 each | n5, ibias, vss, vss | replica current |
| M16 | sg13_lv_nmos | 1.7/0.3 | n5, ibias, vss, vss | takes I15 back out of vcp |
| M17 | sg13_lv_pmos | 30/1 x 6 | m17d, g, out, out | half of M2, copy of the replica current (new) |
| M17C | sg13_lv_pmos | 80/0.3 x 16 | vcg, vcp, m17d, out | cascode of M17, so that VSD17 = VSD2 (new) |
| M8 | sg13_lv_nmos | 5.25/1 | vcg, vcg, n8, vss | diode over R8, gate bias of M6 |
| R8 | rppd | 1/38.5 (10 kohm) | n8 to vss | copy of R4 at half the current (new) |
| M6 | sg13_lv_nmos | 10/1 x 2 | x, vcg, n4, vss | common gate at x |
| R4 | rppd | 1/19 (5 kohm) | n4 to vss | sets Rx with M6, in the place of the diode M4 (new) |
| M7 | sg13_lv_nmos | 10/0.3 x 2 | ibias, ibias, vss, vss | diode carrying ibias, gate of every NMOS sink |
| M11, M10 | sg13_lv_nmos, sg13_lv_pmos | 4/0.3, 5/0.5 | vp sink and diode | bias of the pull-up |
| M13, M14 | sg13_lv_pmos, sg13_lv_nmos | 2/0.5, 0.85/0.3 | vbn fed from vp, vbn diode | cascode bias of M5C |
| M3 | sg13_lv_nmos | 8/0.13 x 2 | out, x, vss, vss | shunt device |
| M9 | sg13_lv_pmos | 35/0.5 x 7 | out, vpa, vdd, vdd | class-AB pull-up |
| MR | sg13_lv_pmos | 0.15/10 | vpa, vss, vp, vp | sets the DC level of vpa to vp |
| C1 | cap_cmim | 16 x 16 | vpa to x | couples x to the gate of M9 |
| RZ, CZ | rhigh, sg13_lv_pmos | 0.5/13.4 (44 kohm), 20/5 x 4 | x to xz, xz to vdd | lead-lag at x |

M8 is 5 % wider than half of M6, because M6 sits 0.06 to 0.12 V higher in drain voltage and gains that much current. M5C carries the whole replica current (I2 + I15), so the conductance left at vcp is that of one cascoded sink.

### Headroom of the proposal

With the same single transistors (M6 now 10/1 um, VDSsat 0.170, 0.106 and 0.170 V, and R4 4.55, 5.39 and 5.54 kohm):

| | ff_hot | ss_cold | ss_hot |
|---|---|---|---|
| least x for M6, I1 R4 + VDSsat6 + 50 mV (V) | 0.265 | 0.210 | 0.276 |
| most x for M1C (V) | 0.444 | 0.525 | 0.426 |
| x = VGS3 at 20 uA (V) | 0.289, +24 and +155 mV | 0.523, +313 and +1 mV | 0.410, +134 and +16 mV |
| diode M8, VGS8 against VDSsat8 (V) | 0.193 against 0.170 | 0.372 against 0.103 | 0.278 against 0.168 |

The replica stack is that of the section Replica stack, so its sink keeps the margins that the block's own currents give it there. M17 has the drain voltage of M2 through M17C, and M17C has 0.41 V (ff_hot) and 0.33 V (ss_cold) over vcg.

### Cost in current and in loop phase

M17 and M17C draw half the replica current, 2.9 uA at ss_cold, 3.6 uA at tt_low and 4.7 uA at ff_hot, which is 7 % of iq. R4 carries I1, as M4 did, and M8 no longer sits in the ibias stack, so nothing else is added. The NMOS follower would have cost about 2 uA.

The proposal adds no node to the loop. x keeps the drains of M1C and M6, the gate of M3, C1 and RZ with CZ, as on sky130. The new node n4 sees R4 in parallel with 1/(gm6 + gmb6), about 2.8 kohm, against the source capacitance of M6, a pole far above the loop's crossover. M17 adds a second path from g to x through vcg and M6, and g follows out in the replica, so it carries little signal below the bandwidth. The peaking is 1.30 to 2.17 dB and the bandwidth 17.7 to 28.2 MHz (Bench figures). The loop-gain probe was not run.

Rx at tt_low by hand, with gm6 = 142.5 uS, gmb6 = 18.0 uS, gds6 = 5.46 uS and R4 = 4.95 kohm from the op bench at tt_low: ro6 (1 + (gm6 + gmb6) R4) = 183 kohm x 1.80 = 329 kohm, in parallel with 35.7 Mohm of M1C, so 326 kohm. At 100 kHz, with RZ = 43.7 kohm, CZ = 1178 fF, C1 = 387 fF (the kit's area and perimeter values), 137 fF on vpa and 0.53 uS of MR, abs(Zx) = 303 kohm and C1 couples 0.39 of x onto vpa. With gm3 = 327 uS, gm9 = 494 uS and gmb1 = 29.8 uS, rout = 1 / abs(gmb1 (1 + Zx (gm3 + kpa gm9)) + gds3 + gds9) = 239 ohm, against 240 ohm from the ac bench at tt_low. Without M9's coupled share it would be 333 ohm.

## Operating points

VDS and VDSsat at mid-input from the op bench, `signoff sim runs/topology_sg13g2.toml op --schematic --corner ff_hot,ss_cold`, in magnitudes. The margin is VDS less VDSsat, and for a cascode less another 50 mV. CZ (a MOS capacitor with VDS = 0) and MR (a pseudo-resistor with no DC current) are left out.

| device | role | ff_hot VDS / VDSsat (V) | margin (mV) | ss_cold VDS / VDSsat (V) | margin (mV) |
|---|---|---|---|---|---|
| M1 | saturated | 0.164 / 0.152 | +11.8 | 0.101 / 0.091 | +9.8 |
| M2 | saturated | 0.162 / 0.152 | +10.0 | 0.102 / 0.091 | +11.6 |
| M15 | saturated | 0.257 / 0.152 | +105.3 | 0.443 / 0.091 | +352.1 |
| M17 | saturated | 0.164 / 0.152 | +11.6 | 0.102 / 0.091 | +11.2 |
| M1C | cascode | 0.358 / 0.145 | +162.6 | 0.210 / 0.085 | +74.8 |
| M2C | cascode | 0.200 / 0.145 | +4.6 | 0.421 / 0.085 | +285.9 |
| M17C | cascode | 0.412 / 0.145 | +216.8 | 0.333 / 0.085 | +197.4 |
| M5C | cascode | 0.277 / 0.148 | +78.6 | 0.184 / 0.087 | +46.7 |
| M5 | saturated | 0.168 / 0.156 | +12.2 | 0.106 / 0.094 | +12.3 |
| M12 | saturated | 0.168 / 0.156 | +12.2 | 0.106 / 0.094 | +12.3 |
| M16 | saturated | 0.168 / 0.154 | +14.3 | 0.106 / 0.091 | +15.4 |
| M8 | saturated | 0.188 / 0.168 | +20.0 | 0.348 / 0.096 | +251.8 |
| M6 | cascode | 0.243 / 0.168 | +24.9 | 0.471 / 0.096 | +325.5 |
| M7 | saturated | 0.186 / 0.156 | +29.5 | 0.403 / 0.094 | +308.8 |
| M11 | saturated | 0.711 / 0.156 | +555.1 | 0.564 / 0.093 | +471.1 |
| M10 | saturated | 0.369 / 0.190 | +179.5 | 0.516 / 0.116 | +399.9 |
| M13 | saturated | 0.807 / 0.191 | +615.4 | 0.620 / 0.116 | +504.0 |
| M14 | saturated | 0.273 / 0.174 | +99.0 | 0.460 / 0.102 | +357.5 |
| M3 | saturated | 0.807 / 0.166 | +641.7 | 0.814 / 0.097 | +716.9 |
| M9 | saturated | 0.273 / 0.190 | +83.1 | 0.266 / 0.116 | +150.2 |

The same bench at the other corners (`--corner tt,tt_low,ss_hot,ff_cold,sf,fs`) gives the least margins and currents below.

| corner | tt | tt_low | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|---|---|
| least margin (mV) | +11.5 (M1) | +9.8 (M1) | +5.1 (M5C) | +9.8 (M1) | +4.6 (M2C) | +11.2 (M1) | +7.3 (M1) | +5.5 (M12) |
| I2 (uA) | 7.26 | 7.13 | 7.84 | 5.75 | 9.40 | 7.02 | 6.88 | 7.38 |
| I17 (uA) | 3.63 | 3.57 | 3.92 | 2.88 | 4.70 | 3.51 | 3.44 | 3.69 |
| I3 (uA) | 18.80 | 15.46 | 14.92 | 12.19 | 18.82 | 19.95 | 15.79 | 15.04 |

At tt_low the supply current of 52.0 uA is ibias (10.0 uA in M7), the vp branch (5.2 uA), the vbn branch (2.3 uA) and M9 (34.6 uA), which feeds M1 (7.2), M2 (7.1), M15 (1.3), M17 (3.6) and M3 (15.5 uA).

## Bench figures

`signoff sim runs/topology_sg13g2.toml dc ac slew startup op devices --schematic --corner tt,tt_low,ss_hot,ss_cold,ff_hot,ff_cold,sf,fs -j 2` on the study netlist. Every binding row and every own row holds at every corner, and so does each row with the spec's design margin (gain at least 0.918, rout at most 400 ohm, bw at least 12 MHz, peaking at most 2.4 dB, iq at most 76 uA, offset within 15 mV). The input range, a stretch row, is 37.2 to 50.2 % against 50 %.

| row (unit) | tt | tt_low | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|---|---|
| gain (V/V) | 0.992 | 0.990 | 0.988 | 0.993 | 0.987 | 0.993 | 0.991 | 0.990 |
| rout (ohm) | 232 | 240 | 252 | 167 | 309 | 211 | 249 | 225 |
| bw (MHz) | 25.7 | 23.2 | 20.2 | 25.7 | 17.7 | 28.2 | 23.1 | 23.5 |
| peaking (dB) | 1.34 | 1.35 | 1.32 | 2.17 | 1.33 | 1.30 | 1.30 | 1.40 |
| sr_rise (V/us) | 13.0 | 12.2 | 10.7 | 13.4 | 10.3 | 14.1 | 11.9 | 12.5 |
| sr_fall (V/us) | 28.5 | 25.5 | 24.8 | 25.9 | 22.6 | 27.6 | 24.9 | 26.5 |
| iq (uA) | 56.5 | 52.0 | 53.5 | 43.7 | 63.1 | 57.2 | 51.6 | 52.3 |
| offset (mV) | +2.48 | +2.14 | +0.87 | +3.71 | -2.74 | +2.72 | +3.25 | +1.08 |
| input range (%) | 46.6 | 41.1 | 37.5 | 37.2 | 45.7 | 50.2 | 39.3 | 42.6 |
| settle (mV) | 0.033 | 0.135 | 0.512 | 0.223 | 0.138 | 0.002 | 0.066 | 0.237 |
| startup (mV) | 2.48 | 2.14 | 0.90 | 3.70 | 2.74 | 2.72 | 3.25 | 1.08 |
| startup_iq (uA) | 56.5 | 52.0 | 53.6 | 43.7 | 63.1 | 57.2 | 51.6 | 52.3 |

`signoff sim runs/topology_sg13g2.toml mc --schematic -j 2` drew 40 mismatch samples with the kit's statistical models at each yield corner, and all 40 passed at each of them.

| yield corner | tt_low | ss_hot | ff_hot | sf | fs |
|---|---|---|---|---|---|
| passing samples of 40 | 40 | 40 | 40 | 40 | 40 |
| offset standard deviation (mV) | 5.73 | 5.13 | 5.12 | 5.75 | 5.72 |
| offset range (mV) | -7.6 to +15.3 | -7.6 to +12.6 | -11.1 to +9.0 | -6.5 to +16.5 | -8.7 to +14.2 |
| rout range (ohm) | 188 to 298 | 207 to 295 | 252 to 365 | 195 to 310 | 176 to 279 |

The gain is 0.987 to 0.993, against 0.800 to 0.826 for the carried netlist, because no uncascoded sink is left at vcp.

## Open items

- The margins are thin. The least are M2C at ff_hot (4.6 mV), M5C at ss_hot (5.1 mV) and M5 and M12 at fs (5.5 mV), all in the replica. At the nominal currents of the hand calculation the replica's sink is 17 mV short at ss_cold and 30 mV short at ss_hot. The block holds only because its short sinks carry 5.75 to 9.40 uA instead of 10 uA, which rests on their drain-voltage dependence at L = 0.3 um. Longer sinks would make the currents exact and bring the shortfall back, so the replica's budget at 1.08 V needs its own decision (a resistor whose drop tracks the sink's VDSsat, fewer cascoded volts, or a lower replica current) before `lofvf size` takes the topology.
- Sizes are off the spec's sg13g2 groups in places. M5, M12 and M8 are single fingers where their groups ask for two units. M16 (1.7 um), M8 (5.25 um), M14 (0.85 um), M13 (2 um), M11 (4 um) and M3 (4 um fingers) have no 5 um fingers. M5, M7, M12 and M16 are at L = 0.3 um, under the 0.5 um of their groups. RD is rppd where the spec names rhigh (rhigh's bcs and wcs with its -2300 ppm/K would move I15 RD by 2.5 times between ff_hot and ss_cold), and M17, M17C, R4 and R8 have no group. RZ is rhigh, 26 kohm at ff_hot and 63 kohm at ss_cold.
- Not run: the crossings outside the eight corners, the loop-gain probe, drive, THD and noise benches, layout, DRC, LVS and extraction. The shorted-M6 fault was not simulated on this netlist. With M6 shorted, x would sit at I1 R4, near 50 mV, and M3 would turn off, which the rout row should catch.
- When this study was made, the saturation check did not read ihp-sg13g2, so the op bench of this study stood in for it. `python -m lofvf.checks.saturation` now reads the kit and gives the op bench's VDS and VDSsat on this netlist (tests/test_checks_sg13g2.py). The study's decks have no tests of their own.
