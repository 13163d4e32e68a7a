# fvf_follower on ihp-sg13g2

`fvf_follower` on ihp-sg13g2 is the replica-biased, bulk-driven class-AB flipped voltage follower of the sky130 block (doc/fvf_follower.md), after "High slew rate and low output resistance class-AB flipped voltage follower cell with increased current driving capability" (sections 2 and 3), carried to sg13_lv_pmos, sg13_lv_nmos, cap_cmim and the kit's poly resistors rppd and rhigh at a 1.08 V low supply. The input drives the N-well of the PMOS M1, the replica M2 with its bulk on the output sets the common gate g, and M1 runs at zero bulk-source voltage when the output equals the input. The block exists as a schematic (`design/sg13g2/fvf_follower.sch`); it is not drawn yet, so every figure here is of the schematic.

## Ports

| port | direction | function |
|---|---|---|
| vdd | supply | 1.2 V nominal, 1.08 V low |
| vss | ground | substrate and ground |
| in | input | N-well of M1 |
| out | output | follower output, 5 pF load in every testbench |
| ibias | input | 10 uA reference sunk by the diode M7 |

## Topology

At 1.08 V the sky130 arrangement leaves no room for M6 over the diode M4: x sits at VGS3, 0.29 V at ff_hot, and M6 over M4 needs VGS4 + VDSsat6 + 50 mV, 0.39 to 0.54 V over the corners (runs/topology_sg13g2.md, Headroom of the sky130 arrangement). On this kit three things change.

- The resistor R4 takes the place of the diode M4 under the common gate M6. x then needs I1 R4 + VDSsat6 + 50 mV, and M3's own VGS holds M6 saturated with no level shift between M1C's drain and M3's gate. Rx = ro6 (1 + (gm6 + gmb6) R4) stays a defined value that tracks the corners.
- M6's gate vcg comes from the diode M8 over R8, which carry a copy of the replica current made by M17 and M17C beside M2 and M2C. M17 is half of M2, M8 half of M6 (drawn 5 % wider, for the current that M6 gains from its higher drain voltage) and R8 twice R4, so I1 = I2 whatever the short replica sinks carry.
- M5, M12 and M16 all sink from n5 under one cascode M5C. An uncascoded sink at vcp costs 3 % of gain and lifts rout to 427 ohm at ff_hot (design review G2).

The level shift of the replica is sky130's. M15, two fingers of M2 with their drain on g, feeds I15 through RD from g to vcp, and M16 takes it back out of n5, so g = vcp + I15 RD and VSD2 = VSG2 + I15 RD - VSG2C with M2C a diode on vcp. VSD1 equals VSD2 through the matched cascodes M1C and M2C on vcp.

The output stage is sky130's: M3 sinks what x asks for, M9 is a copy of M10 through the pseudo-resistor MR, and C1 couples the falls of x onto M9's gate, so the rising edge is class AB. RZ and CZ are a lead-lag at x.

## The committed design

The committed schematic carries the hand-sized first cut of the topology study (runs/topology_sg13g2.md), typed out by `design/sg13g2/make_schematic.py` from its own device table; `lofvf size` has not yet written a sizing that meets every item (section Sizing by lofvf size). Widths are totals over the fingers, in um, and the nets are those of `make netlist KIT=ihp-sg13g2`.

| device | model | W/L (um) x fingers | nets (drain, gate, source, bulk; resistor ends and body) |
|---|---|---|---|
| M1 | sg13_lv_pmos | 60/1 x 12 | m1d, g, out, in |
| M2 | sg13_lv_pmos | 60/1 x 12 | m2d, g, out, out |
| M15 | sg13_lv_pmos | 10/1 x 2 | g, g, out, out |
| M1C | sg13_lv_pmos | 160/0.3 x 32 | x, vcp, m1d, out |
| M2C | sg13_lv_pmos | 160/0.3 x 32 | vcp, vcp, m2d, out |
| RD | rppd | 0.5/140 | g, vcp, vss |
| M5C | sg13_lv_nmos | 80/0.3 x 16 | vcp, vbn, n5, vss |
| M5 | sg13_lv_nmos | 5/0.3 x 1 | n5, ibias, vss, vss |
| M12 | sg13_lv_nmos | 5/0.3 x 1 | n5, ibias, vss, vss |
| M16 | sg13_lv_nmos | 1.7/0.3 x 1 | n5, ibias, vss, vss |
| M17 | sg13_lv_pmos | 30/1 x 6 | m17d, g, out, out |
| M17C | sg13_lv_pmos | 80/0.3 x 16 | vcg, vcp, m17d, out |
| M8 | sg13_lv_nmos | 5.25/1 x 1 | vcg, vcg, n8, vss |
| R8 | rppd | 1/38.5 | n8, vss, vss |
| M6 | sg13_lv_nmos | 10/1 x 2 | x, vcg, n4, vss |
| R4 | rppd | 1/19 | n4, vss, vss |
| M7 | sg13_lv_nmos | 10/0.3 x 2 | ibias, ibias, vss, vss |
| M11 | sg13_lv_nmos | 4/0.3 x 1 | vp, ibias, vss, vss |
| M10 | sg13_lv_pmos | 5/0.5 x 1 | vp, vp, vdd, vdd |
| M13 | sg13_lv_pmos | 2/0.5 x 1 | vbn, vp, vdd, vdd |
| M14 | sg13_lv_nmos | 0.85/0.3 x 1 | vbn, vbn, vss, vss |
| M3 | sg13_lv_nmos | 8/0.13 x 2 | out, x, vss, vss |
| M9 | sg13_lv_pmos | 35/0.5 x 7 | out, vpa, vdd, vdd |
| MR | sg13_lv_pmos | 0.15/10 x 1 | vpa, vss, vp, vp |
| C1 | cap_cmim | 16 x 16 | vpa, x |
| RZ | rhigh | 0.5/13.4 | x, xz, vss |
| CZ | sg13_lv_pmos | 20/5 x 4 | vdd, xz, vdd, vdd |

The resistors are rppd (RD, R4, R8) and rhigh (RZ). MR is an on PMOS with its gate on vss, whose 1/gds runs from 0.83 Mohm (ff_cold) to 3.2 Mohm (ss_cold), and CZ holds at least 0.157 V of overdrive (ss_cold), both from `python -m lofvf.checks.held signoff/fvf_sg13g2.toml --kit ihp-sg13g2`.

### Figures on the schematic

`signoff run signoff/fvf_sg13g2.toml` holds the schematic to every row through its schematic items, since the block has no layout yet. All 13 schematic items pass at the eight locked corners (`signoff run signoff/fvf_sg13g2.toml` on this schematic); the rows after extraction stand on `signoff/pending`.

| row (unit) | tt | tt_low | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|---|---|
| gain (V/V) | 0.9916 | 0.9903 | 0.9877 | 0.9928 | 0.9871 | 0.9928 | 0.9907 | 0.9901 |
| rout (ohm) | 232 | 240 | 252 | 167 | 309 | 211 | 249 | 225 |
| bw (MHz) | 25.7 | 23.2 | 20.2 | 25.7 | 17.7 | 28.2 | 23.1 | 23.5 |
| peaking (dB) | 1.34 | 1.35 | 1.32 | 2.17 | 1.33 | 1.30 | 1.30 | 1.40 |
| sr_rise (V/us) | 13.0 | 12.2 | 10.7 | 13.4 | 10.3 | 14.1 | 11.9 | 12.4 |
| sr_fall (V/us) | 28.5 | 25.5 | 24.8 | 25.8 | 22.6 | 27.5 | 24.8 | 26.4 |
| iq (uA) | 56.5 | 52.0 | 53.5 | 43.7 | 63.1 | 57.2 | 51.6 | 52.3 |
| offset (mV) | +2.48 | +2.14 | +0.87 | +3.71 | -2.74 | +2.72 | +3.25 | +1.08 |
| settle (mV) | 0.033 | 0.136 | 0.513 | 0.223 | 0.138 | 0.002 | 0.066 | 0.237 |
| startup (mV) | 2.48 | 2.14 | 0.90 | 3.70 | 2.74 | 2.72 | 3.25 | 1.08 |
| startup_iq (uA) | 56.5 | 52.0 | 53.6 | 43.7 | 63.1 | 57.2 | 51.6 | 52.3 |
| input_range (%) | 46.6 | 41.1 | 37.5 | 37.2 | 45.7 | 50.2 | 39.3 | 42.6 |

The input range is a stretch row and misses its 50 % at seven corners. The same benches at the sixteen crossing corners of the specification's ranges hold every row (runs/crossings_sg13g2.md).

### Mismatch

The mc bench of the same run draws 40 samples at each yield corner with the kit's mismatch sections, and all 40 pass at each. The kit draws mismatch from the `_mismatch` library sections by name rather than by a switch, so the own row offset_sigma holds the samples' offset sigma to at least 1 mV; a run that lost the sections would pass every sample with a sigma of zero.

| yield corner | tt_low | ss_hot | ff_hot | sf | fs |
|---|---|---|---|---|---|
| passing samples of 40 | 40 | 40 | 40 | 40 | 40 |
| offset sigma (mV) | 5.73 | 5.13 | 5.12 | 5.75 | 5.72 |

`python -m lofvf.checks.mismatch` estimates 6.10 mV at tt_low and 5.38 mV at ff_hot from the kit's mismatch expressions, against 6.38 and 5.61 mV over 300 samples (runs/mismatch_sg13g2.md). M8 alone gives 4.28 mV of the 6.10 mV at tt_low, because the copy makes I1 follow M8 through M6 and R4 (design review G1).

## Normal operation

### Current budget at tt_low

From the op bench of the study's configuration on the committed netlist (`signoff sim runs/topology_sg13g2.toml op --schematic --corner tt_low`, with its schematic set to `build/netlist/sg13g2/fvf_follower.spice`), at 1.08 V, 27 C and in = 0.81 V.

| branch | current (uA) |
|---|---|
| ibias through M7 | 10.0 |
| M10 diode (M11) | 5.16 |
| M13 into the vbn diode M14 | 2.25 |
| M9 pull-up, which feeds M1 (7.19), M2 (7.13), M15 (1.25), M17 (3.57) and M3 (15.46) | 34.60 |
| total from vdd | 52.0 |

M6 and R4 carry the 7.19 uA of M1, and M8 with R8 the 3.57 uA of M17. The sinks M5, M12 and M16 take 3.77, 3.77 and 0.85 uA out of n5, together I2 + I15 through M5C (8.38 uA). They carry 75 % of their share of ibias because their drains sit at 0.130 V against the 0.307 V of M7.

### Hand calculations

Each row is worked at tt_low with the small-signal parameters of the same operating point and set beside the simulated figure.

| row | hand | simulated at tt_low | working |
|---|---|---|---|
| gain (V/V) | 0.9923 | 0.9903 | gmb1 / (gmb1 + (gds3 + gds9) / (gm3 Rx)) = 29.79 / (29.79 + 24.78 / (327.2 x 0.326M)) uS. The sinks' conductance drops out, because I1 follows I2 through M17, M8 and M6; with M5C and its conductance of 0.95 uS counted as on sky130 the formula would give 0.962. |
| rout (ohm) | 239 | 240 | 1 / abs(gmb1 (1 + Zx (gm3 + k gm9)) + gds3 + gds9), Rx = ro6 (1 + (gm6 + gmb6) R4) = 183 kohm x 1.80 = 329 kohm with M1C's 35.7 Mohm beside it, abs(Zx) = 303 kohm with RZ = 43.7 kohm and CZ = 1178 fF, k = 0.39 of x on vpa through C1 against MR (runs/topology_sg13g2.md, Cost in current and in loop phase) |
| bw (MHz) | 28.7 | 23.2 | crossover (gm3 + gm9 C1 / (C1 + cgg9)) gmb1 RZ / (2 pi CL) = (327.2 + 493.9 x 0.739) uS x 29.79 uS x 43.7 kohm / (2 pi 5 pF) |
| peaking (dB) | 2.5 | 1.35 | second-order loop with the x pole 1 / (2 pi RZ Cx) = 19.6 MHz, Cx = 186 fF (the plan's 85 fF for M1's drain, M3's gate and M6, and C1 in series with cgg9, 101 fF), damping 0.5 sqrt(19.6 / 28.7) = 0.41 |
| sr_rise (V/us) | 7.6 | 12.2 | x falls by M3's overdrive ID3 / gm3 = 47 mV, C1 / (C1 + cgg9) = 0.739 of it raises VSG9 by 35 mV, and at gm9/ID9 = 14.3 /V M9 peaks at 34.6 exp(14.3 x 0.035) = 57.0 uA, so (I9,peak - I1 - I2 - I15 - I17) / CL = (57.0 - 19.1) uA / 5 pF; the class-A floor (I9 - I1 - I2 - I15 - I17) / CL is 3.1 V/us |
| sr_fall (V/us) | 18.9 | 25.5 | M3 sinks the edge at the loop's speed: 0.6 vstep over the 20 to 80 % time ln 4 / (2 pi bw) of a single pole at the simulated 23.2 MHz |
| iq (uA) | 43.6 | 52.0 | ibias + I11 + I13 + I9 at the drawn mirror ratios: 10 + 4 + 1.6 + 28 (M11 4/0.3 of M7 10/0.3, M13 2/0.5 of M10 5/0.5, M9 35/0.5 of M10) |
| offset (mV) | 0 systematic, sigma 6.2 | +2.14, sigma 5.73 over 40 samples | I1 = I2 by the copy's ratios, so the systematic offset is zero by hand. Sigma: M1 against M17, (2.2 mV um / sqrt(60 um2) and / sqrt(30 um2)) x gm1/gmb1 = 0.492 mV x 5.30 = 2.61 mV; M6 against M8, 2.10 mV of threshold (3.9 mV um over sqrt(10) and sqrt(5.25) um2) times gm6/ID6 / (1 + (gm6 + gmb6) R4) = 19.8 / 1.79 /V gives 2.33 % of I1, which M1 can only carry with 0.0233 x 7.19 uA / 29.79 uS = 5.6 mV at its bulk; R4 against R8 (1.5 % um over sqrt(W L), 0.42 % together) through M6's degeneration 0.794 / 1.794, 0.45 mV; together 6.2 mV |
| yield | 1.000 | 40 of 40 at each corner | 25 mV is four sigmas of 6.2 mV |

The gain, rout and offset sigma agree within 10 %. Four rows stand more than 25 % from simulation, each for a reason that the working leaves out. The hand loop for bw and peaking takes M1's bulk drive gmb1 (in - out) alone, while M1's gate also moves with out through the replica (gm1 is five times gmb1), which adds to the loop above a few MHz; an AC run of the hand start's netlist put that gate drive at 1.6 to 0.55 times the bulk drive from 100 kHz to 20 MHz, but the deck is not kept, so this cause is not shown here. The rising edge is large-signal: x falls further than M3's overdrive while the output lags, and M9 is in moderate inversion, where the exponential law overstates the peak per millivolt but the fall is understated more. The falling edge is limited by the loop, not by M3's current, and the single-pole time understates a loop with its zero. The hand iq takes the mirrors at their drawn ratios, while M11 at 0.62 V of drain against M7's 0.31 V carries 29 % more at L = 0.3 um, and M13 and M9 follow it.

### Operating points at ff_hot and ss_cold

VDS and VDSsat in magnitudes at mid-input, from `python -m lofvf.checks.saturation signoff/fvf_sg13g2.toml --kit ihp-sg13g2` on the committed netlist. The margin is VDS less VDSsat, and for a cascode less another 50 mV. CZ and MR are held to their own windows above.

| device | role | ff_hot VDS / VDSsat (V) | margin (mV) | ss_cold VDS / VDSsat (V) | margin (mV) |
|---|---|---|---|---|---|
| M1 | saturated | 0.164 / 0.152 | +11.8 | 0.101 / 0.091 | +9.8 |
| M2 | saturated | 0.162 / 0.152 | +10.0 | 0.102 / 0.091 | +11.6 |
| M15 | saturated | 0.257 / 0.152 | +105.3 | 0.443 / 0.091 | +352.1 |
| M1C | cascode | 0.358 / 0.145 | +162.6 | 0.210 / 0.085 | +74.8 |
| M2C | cascode | 0.200 / 0.145 | +4.6 | 0.421 / 0.085 | +285.9 |
| M5C | cascode | 0.277 / 0.148 | +78.6 | 0.184 / 0.087 | +46.7 |
| M5 | saturated | 0.169 / 0.156 | +12.1 | 0.106 / 0.094 | +12.3 |
| M12 | saturated | 0.169 / 0.156 | +12.1 | 0.106 / 0.094 | +12.3 |
| M16 | saturated | 0.169 / 0.154 | +14.3 | 0.106 / 0.091 | +15.4 |
| M17 | saturated | 0.164 / 0.152 | +11.6 | 0.102 / 0.091 | +11.2 |
| M17C | cascode | 0.412 / 0.145 | +216.8 | 0.333 / 0.085 | +197.4 |
| M8 | saturated | 0.188 / 0.168 | +20.0 | 0.348 / 0.096 | +251.8 |
| M6 | cascode | 0.243 / 0.168 | +24.9 | 0.471 / 0.096 | +325.5 |
| M7 | saturated | 0.186 / 0.156 | +29.5 | 0.403 / 0.094 | +308.8 |
| M11 | saturated | 0.711 / 0.156 | +555.1 | 0.564 / 0.093 | +471.1 |
| M10 | saturated | 0.369 / 0.190 | +179.5 | 0.516 / 0.116 | +399.9 |
| M13 | saturated | 0.806 / 0.191 | +615.4 | 0.621 / 0.116 | +504.0 |
| M14 | saturated | 0.274 / 0.174 | +99.0 | 0.460 / 0.102 | +357.5 |
| M3 | saturated | 0.807 / 0.166 | +641.7 | 0.814 / 0.097 | +716.9 |
| M9 | saturated | 0.273 / 0.190 | +83.1 | 0.266 / 0.116 | +150.2 |

Every transistor is saturated at all eight corners. The least margins are M2C at ff_hot (+4.6 mV), M5C at ss_hot (+5.1 mV) and M5 and M12 at fs (+5.5 mV), all in the replica, which holds because the short sinks carry 5.75 to 9.40 uA of their 10 uA at their low drain voltage (runs/topology_sg13g2.md, Replica stack). x = VGS3 holds M6 over R4 with +24.9 mV at ff_hot, which answers review finding R5 on this kit without a level shift.

## Special cases

### Start-up

The startup bench ramps the supply from zero in 10 us with every node at zero and reads out - in at mid-input 30 us later. The error is at most 3.70 mV (ss_cold) and the supply current at most 63.1 uA (ff_hot), so no corner starts into a dead or a high-current state. The copy M17, M8 and R8 needs g formed before M6 conducts, and the start-up error at every corner shows that it forms.

### Sizing by lofvf size

`lofvf size specs/fvf_follower.toml --kit ihp-sg13g2 --vdd 1.2 --vdd-low 1.08 --jobs 8` runs end to end on this kit: the hand start (runs/hand_start_sg13g2.md), the refinement with the saturation roles and the mismatch estimate, and the confirmation with 40 samples per yield corner. No run has yet met every item with its margin, so nothing has been written to `design/sg13g2/sizes.toml`. The two whole runs took 33 and 34 minutes on 8 cores that other runs shared.

| run | start | outcome |
|---|---|---|
| first, ended at 106 of 200 evaluations | hand start with sky130's room of 7 % under the iq row | the start drew 82.0 uA at ff_cold; the refinement's worst margin stood at -0.054 (startup_iq at ff_cold) |
| second, 200 evaluations (runs/size_sg13g2_hand_start_1.md) | hand start with a room of 21 % | every row and the yield (40 of 40 at each yield corner) met; M7 about 6 mV short of its VDSsat at ff_hot and iq 77.8 uA at ff_cold, inside the row but past its 5 % margin |
| third, ended at 100 of 200 evaluations | the same start, M7 in a group of its own | the worst margin stayed at -0.039 on M7 at ff_hot |
| fourth, 200 evaluations (runs/size_sg13g2_sinks_one_unit.md) | the same start, with the spec's sinks at one unit of 5.5 um each, a trial that was not kept | the same finalist as the second, M7 at -0.039 of its VDSsat at ff_hot |

M7 is the ibias diode. In the refinement's finalist it is 22 um wide at 0.3 um, and at ff_hot its VGS of 0.146 V sits under the PSP model's VDSsat of 0.152 V, because the refinement keeps the start's two fingers of 5.5 um per sink and M7's ratio of two, which put it deep in weak inversion. The first cut draws M7 at 10 um and holds it with +29.5 mV. Lengthening M7 on the finalist made it worse (12.4 mV short at 0.36 um), and halving the sinks and M7 moved M11's mirror and doubled iq. A hand start that sizes M7 for its own VDSsat at ff_hot apart from the sinks, with M11 and M16 held to their currents, is the next attempt.

### Misses that stand

The rows of `signoff/pending` for this kit are the rows after extraction (`fvf_sg13g2:spec:*`, no layout yet), the own rows' extracted items (`tool:` rows, since the locked list has no row for them), the sizing by `lofvf size` (`lofvf:size:sg13g2`), the crossing corners where M1, M2 and M17 leave saturation (`lofvf:crossings:sg13g2`), the stretch rows of THD, input range and area, the faults cascode_short, input_quarter_w, replica_gate_open and guard_ring_removed, the loop, drive, THD and noise benches, the symbol, LEF, Verilog-A and datasheet views, the kit's own LVS deck, the kit's rule scripts, and the recycling OTA rows.
