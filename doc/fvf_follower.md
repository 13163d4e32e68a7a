# fvf_follower on sky130

`fvf_follower` is a replica-biased, bulk-driven class-AB flipped voltage follower after "High slew rate and low output resistance class-AB flipped voltage follower cell with increased current driving capability" (Jindal and Pandey, sections 2 and 3). The input drives the N-well of the PMOS M1, and a replica M2 with its bulk on the output sets the gate of M1, so that M1 runs at zero bulk-source voltage when the output equals the input. The committed schematic (`design/sky130/fvf_follower.sch`) carries the sizes that `lofvf size` wrote to `design/sky130/sizes.toml`, and the section The sized design gives them with their figures. The sections from Current budget of the first cut to Known limits of the first cut describe the hand-sized first cut, which `make_schematic.py` still types out without `--sizes`, with its figures, for comparison; the topology is the same.

## Ports

| port | direction | function |
|---|---|---|
| vdd | supply | 1.8 V nominal, 1.6 V low |
| vss | ground | substrate and ground |
| in | input | N-well of M1 |
| out | output | follower output, 5 pF load in every testbench |
| ibias | input | 10 uA reference sunk by the diode stack M8, M7 |

## Topology

The table gives the nets of the committed design, with the level shift in the replica, and the sizes of the hand-sized first cut. The first cut had no M15 and M16, and the drains of M2C and M5C sat on g, with RD carrying the current of M12.

| device | model | W/L (um) x fingers, first cut | drain, gate, source, bulk | function |
|---|---|---|---|---|
| M1 | pfet_01v8_lvt | 80/2 x 16 | m1d, g, out, in | bulk-driven input |
| M2 | pfet_01v8_lvt | 80/2 x 16 | m2d, g, out, out | replica of M1 |
| M1C | pfet_01v8_lvt | 40/1 x 8 | x, vcp, m1d, out | cascode of M1 |
| M2C | pfet_01v8_lvt | 40/1 x 8 | vcp, vcp, m2d, out | cascode of M2, a diode on vcp that closes the replica |
| M15 | pfet_01v8_lvt | 5/2 x 1 (not in the first cut) | g, g, out, out | one finger of M2 with its drain on g, source of the level shift |
| RD | res_high_po_0p35 | L = 33 (31 kohm) | g to vcp | level shift I15 RD between g and vcp |
| M16 | nfet_01v8_lvt | 5/4 x 1 (not in the first cut) | vcp, n7, vss | takes I15 back out of vcp |
| M12 | nfet_01v8_lvt | 20/4 x 4 | vcp, n7, vss | 5 uA of the replica current |
| M3 | nfet_01v8 | 10/0.5 x 2 | out, x, vss | shunt device |
| M6 | nfet_01v8_lvt | 80/2 x 16 | x, ibias, n4 | common gate over M4 |
| M4 | nfet_01v8_lvt | 41.6/4 x 8 | n4, n4, vss | diode that defines Rx with M6 |
| M8, M7 | nfet_01v8_lvt | 80/2 x 16, 40/4 x 8 | reference stack carrying ibias | bias of M6 and of every sink |
| M5C, M5 | nfet_01v8_lvt | 40/2 x 8, 20/4 x 4 | vcp, vbn, n5 and n5, n7, vss | cascoded replica sink, 5 uA |
| M14, M13 | nfet/pfet_01v8_lvt | 1/4, 2.5/1 | vbn diode fed from vp | low cascode bias vbn of M5C |
| M10, M11 | pfet/nfet_01v8_lvt | 5/1, 20/4 x 4 | vp diode and its sink | bias of the pull-up |
| M9 | pfet_01v8_lvt | 40/1 x 8 | out, vpa, vdd | class-AB pull-up |
| C1 | cap_mim_m3_1 | 15 x 15 | vpa to x | couples x to the gate of M9 |
| MR | pfet_01v8_lvt | 0.42/20 | vpa, vss, vp, vp | sets the DC level of vpa to vp |
| RZ, CZ | res_high_po_0p35, pfet_01v8_lvt | L = 35 (33 kohm), 20/9 x 4 | x to xz, xz to vdd | lead-lag compensation at x |

M1 carries the current of the M6/M4 stack, which is a copy of the reference. The replica M2 carries the sum of M5 and M12, both mirrored from M7 at the same current density as M1. With equal current, gate and source, M1 can only carry the same current as M2 when its bulk sits at its source, so out follows in. M5 is mirrored from the reference M7 and not from M4, so the replica current does not depend on the current of M1 and no positive feedback loop closes through the replica.

The replica closes on vcp, the common gate of the cascodes M1C and M2C, and the gate g of M1 and M2 sits a level shift I15 RD above it. M15 shares gate, source and bulk with M2, so it carries a share of the replica current that tracks M2's, and that current leaves g through RD alone. M16, a copy of the sinks, takes it back out of vcp, so M2 keeps I5 + I12 while I15 equals I16. Because g follows out, vcp follows out too, and the source-drain voltage of M1 and M2 is held at VSG2 + I15 RD - VSG2C. This bootstraps the output conductance of M1 out of the gain. VSD1 follows VSD2 to within the difference of VSG1C and VSG2C, 0 to 12 mV over the corners, because M1C runs at a VSD of 0.17 to 0.23 V while the diode M2C sits at its VSG. M2C is a diode and cannot leave saturation, and M2 keeps its VDSsat wherever VSG2 + I15 RD exceeds VSG2C + VDSsat2. In the first cut the replica closed on g and vcp sat one drop of RD below it, so VSD2 + VSD2C was VSG2 alone, which at the fast-PMOS hot corners (0.24 V at fs_hot on the first cut's pair, 0.31 V on the sizing before the level shift) could not hold both M2 and M2C saturated (runs/replica_headroom_sky130.md).

M6 is a common-gate stage over the diode M4, so the node x that drives M3 sees Rx = ro6 (1 + (gm6 + gmb6) / gm4), a value that tracks the corners. Shorting M6 leaves about 1/gm4 at x. M4 is drawn 4 % wider than M7 to return the current that the finite Rx loses between the reference drain voltage (ibias) and x.

The output stage is class AB. M3 sinks whatever x asks for. M9 is biased as a copy of M10 through MR, and C1 couples the falls of x onto its gate, so M9 drives the rising edge with more than its quiescent current. MR is an on PMOS of a few megohms, so vpa settles to vp within microseconds after power-up, and 30 us after a supply ramp the quiescent current is within 1 uA of its operating-point value at every corner. An off device in that place left vpa to leakage alone and gave 48 to 140 uA of quiescent current 30 us after the ramp.

The lead-lag network RZ, CZ turns the impedance at x from Rx at low frequency to RZ above 1/(2 pi RZ CZ), about 3 MHz. That holds the low-frequency loop gain for rout while the loop crosses over on RZ with the output pole alone, which sets the peaking.

## Current budget of the first cut

Quiescent currents at tt_low, mid-input (`signoff sim signoff/fvf_sky130.toml dc --schematic`, operating point of the same deck).

| branch | current (uA) |
|---|---|
| ibias through M8, M7 | 10.0 |
| M10 diode (M11) | 5.2 |
| M13 into the vbn diode M14 | 3.1 |
| M9 pull-up, which feeds M1 (10.0), M2 (9.8) and M3 (20.8) | 40.6 |
| total from vdd | 58.9 |

The row limit is 80 uA with ibias. The measured quiescent current runs from 56.8 uA (ss_cold) to 61.3 uA (ff_hot).

## Hand calculations of the first cut

The small-signal values come from the operating point at tt_low (1.6 V, 27 C, in = 1.12 V): gmb1 = 30.8 uS, gm1 = 122 uS, gm3 = 343 uS, gm4 = 170 uS, gm6 = 230 uS, gmb6 = 35 uS, gds6 = 3.2 uS, gds12 = 0.54 uS.

| row | calculation | hand value | simulated at tt_low |
|---|---|---|---|
| gain | gmb1 / (gmb1 + gds12): the replica sink's conductance through RD is the only term left once VSD1 is bootstrapped and M5 is cascoded | 0.983 | 0.966 |
| rout | Rx = ro6 (1 + (gm6 + gmb6)/gm4) = 791 kohm; at 100 kHz Zx = Rx parallel with (RZ + 1/(j w CZ)), CZ = 1.49 pF, so abs(Zx) = 626 kohm; rout = 1 / (gmb1 gm3 abs(Zx)), M9's coupled share left out | 151 ohm | 159 ohm |
| rout with M6 shorted | x sees 1/gm4, rout = 1 / (gmb1 (1 + gm3/gm4) + gds9 + gds3) | 9.6 kohm | 7.3 kohm |
| sr_rise | class-A floor (I9 - I2) / CL = (40.6 - 9.8) uA / 5 pF, before C1 adds M9's boost | at least 6.2 V/us | 10.5 V/us |
| sr_fall | M3's gate is pulled up towards the supply by M1, whose current rises with the reverse VBS, so the edge is set by how fast x charges and not by a bias current | above 20 V/us | 33.1 V/us |
| iq | sum of the branch table | 58.9 uA | 58.9 uA |

The gain calculation leaves out how far g lags out through the replica loop, which is where most of the difference to the simulation lies. The shorted-M6 case was run as a second simulation too (the netlist with M6 drain tied to its source, `signoff sim ... ac --schematic`): rout is 7.0 to 8.9 kohm at all eight corners, at least 14 times the 500 ohm limit, so the cascode_short fault can fail the rout row at every corner.

### Resistance at x and peaking

Without RZ and CZ the loop has two low poles, at x (Rx with about 300 fF, including C1 in series with M9's gate) and at the output (5 pF against a few tens of uS), and a low-frequency loop gain of gm3 Rx, about 270. Above the lead-lag zero the loop gain falls as gm3 gmb1 RZ / (2 pi f CL), which crosses unity near 10 MHz at tt, with the pole of RZ and the x capacitance above 15 MHz. RZ is the element that sets the peaking and the bandwidth, and Rx only sets rout at 100 kHz. The bounds are therefore on RZ: a larger RZ raises the peaking at ss_hot (2.8 dB with L = 43 um, 40 kohm, in a schematic run of the same benches), a smaller one lowers the bandwidth at ff_hot. The chosen 33 kohm gives at most 1.8 dB.

### Offset

The systematic offset at mid-input, from the dc bench on the schematic:

| corner | tt | tt_low | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|---|---|
| offset (mV) | 2.9 | 6.9 | 5.8 | 10.7 | -8.1 | 2.0 | 8.9 | 4.2 |

The spread comes from the current that Rx loses at x, which changes with the level of x, and from ff_hot, where VSG2 is only 0.29 V and M2C leaves saturation (table below), so that VSD2 drops below VSD1.

A 1 mV shift of the threshold of one device moves the output by the amounts below (operating point at tt_low with a 1 mV source in series with the gate). Every other device moves it by less than 0.5 mV per mV.

| device | M1, M2 | M4 | M6 | M8 | M5 | M12 | M7 |
|---|---|---|---|---|---|---|---|
| offset per threshold shift (mV/mV) | 3.8 | 3.5 | 3.1 | 3.0 | 2.9 | 2.9 | 2.2 |

The sizer's mismatch estimate (`lofvf/mismatch.py`, run record `runs/mismatch_sky130.md`) shifts each device's threshold parameter delvto instead of adding a gate source, and gives 3.33 mV/mV for M1 and M2, because at this bias a PMOS's VGS moves only 0.87 mV per mV of threshold. With the kit's matching constants it predicts an offset sigma of 5.47 mV at tt_low, 1.4 % below the 5.55 mV of 300 mismatch samples on the schematic.

The sinks count as much as the input pair because the offset is the sink current error divided by gmb1. The mismatch runs with the kit's statistical models (`signoff sim signoff/fvf_sky130.toml mc --corner C --schematic --samples 40`) gave a standard deviation of 4.7 to 5.0 mV at the five yield corners, under the 10.7 mV budget, and every sample passed. With the systematic part added in quadrature the total is 9.4 mV at ff_hot, the worst corner.

## Operating points of the first cut

VDS and VDSsat of every transistor at mid-input, 1.6 V, in magnitudes, from `python -m lofvf.saturation signoff/fvf_sky130.toml` on the schematic netlist. The margin is VDS less VDSsat, and for the cascodes less another 50 mV.

| device | role | VDS ff_hot (V) | VDSsat ff_hot (V) | margin ff_hot (mV) | VDS ss_cold (V) | VDSsat ss_cold (V) | margin ss_cold (mV) |
|---|---|---|---|---|---|---|---|
| M8 | saturated | 0.448 | 0.081 | +367 | 0.617 | 0.050 | +567 |
| M7 | saturated | 0.435 | 0.118 | +317 | 0.564 | 0.072 | +492 |
| M6 | cascode | 0.194 | 0.082 | +62 | 0.179 | 0.051 | +78 |
| M4 | saturated | 0.432 | 0.116 | +316 | 0.561 | 0.070 | +490 |
| M5C | cascode | 0.484 | 0.079 | +355 | 0.175 | 0.047 | +78 |
| M5 | saturated | 0.330 | 0.118 | +212 | 0.226 | 0.072 | +155 |
| M12 | saturated | 0.653 | 0.118 | +535 | 0.229 | 0.072 | +157 |
| M1 | saturated | 0.153 | 0.147 | +6 | 0.140 | 0.087 | +53 |
| M1C | cascode | 0.332 | 0.138 | +145 | 0.251 | 0.082 | +119 |
| M2 | saturated | 0.142 | 0.148 | -7 | 0.147 | 0.085 | +62 |
| M2C | cascode | 0.156 | 0.146 | -40 | 0.582 | 0.077 | +455 |
| M3 | saturated | 1.112 | 0.122 | +989 | 1.130 | 0.070 | +1060 |
| M11 | saturated | 1.177 | 0.118 | +1058 | 0.777 | 0.072 | +705 |
| M10 | saturated | 0.423 | 0.245 | +178 | 0.823 | 0.142 | +680 |
| M13 | saturated | 0.840 | 0.261 | +579 | 0.808 | 0.152 | +656 |
| M14 | saturated | 0.759 | 0.358 | +401 | 0.791 | 0.221 | +570 |
| M9 | saturated | 0.488 | 0.244 | +244 | 0.469 | 0.143 | +326 |

CZ (a MOS capacitor with VDS = 0) and MR (a pseudo-resistor that carries no DC current) are not held to saturation. Every other device is saturated with its margin at both corners except M2 and M2C at ff_hot, where M2 is 7 mV and M2C 40 mV short, and M1 keeps only 6 mV. The cascoded replica diode needs VSG2 to hold two saturated devices, and the low-threshold PMOS gives only 0.29 V there. This is the sky130 counterpart of the headroom limit of finding R5 on ihp-sg13g2. At the other six corners every device keeps its margin, the least being M1 with 26 mV at fs.

The same check runs at every corner of `signoff/fvf_sky130.toml` in `tests/test_saturation.py`, where the two ff_hot cases stand as strict expected failures until the sizing mends them. A transistor of the netlist that has no role in `design/sky130/roles.toml` is refused, so a new device cannot pass unchecked. That file is generated by `make roles` from the groups of the sizing spec `specs/fvf_follower.toml`, so the saturation check and the sizing hold every device to the same role.

## Simulated figures on the schematic of the first cut

`signoff sim signoff/fvf_sky130.toml BENCH --corner C --schematic` for the benches dc, ac, slew and startup at every corner, and `--samples 40` for mc at the yield corners, on the schematic netlist. The input range is from the dc bench with its segment measurement; the other figures did not change when the benches learned to refuse a failed operating point.

| corner | gain | rout (ohm) | bw (MHz) | peaking (dB) | sr_rise (V/us) | sr_fall (V/us) | iq (uA) | offset (mV) | input range (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.973 | 161 | 27.5 | 1.27 | 11.0 | 37.1 | 60.4 | 2.9 | 40.9 |
| tt_low | 0.966 | 159 | 26.3 | 1.19 | 10.5 | 33.1 | 58.9 | 6.9 | 33.4 |
| ss_hot | 0.968 | 190 | 22.0 | 1.76 | 9.5 | 26.1 | 59.4 | 5.8 | 31.4 |
| ss_cold | 0.965 | 81 | 37.2 | 1.07 | 12.7 | 49.0 | 56.8 | 10.7 | 31.3 |
| ff_hot | 0.960 | 262 | 18.3 | 1.36 | 8.5 | 21.2 | 61.3 | -8.1 | 31.3 |
| ff_cold | 0.969 | 148 | 31.6 | 0.83 | 11.6 | 45.0 | 60.3 | 2.0 | 42.0 |
| sf | 0.968 | 114 | 28.5 | 0.93 | 10.8 | 38.2 | 58.2 | 8.9 | 33.0 |
| fs | 0.957 | 206 | 24.2 | 1.24 | 9.7 | 27.6 | 59.7 | 4.2 | 29.9 |

| yield corner | tt_low | ss_hot | ff_hot | sf | fs |
|---|---|---|---|---|---|
| passing samples of 40 | 40 | 40 | 40 | 40 | 40 |
| offset mean (mV) | 7.0 | 5.9 | -8.0 | 9.1 | 4.2 |
| offset standard deviation (mV) | 4.86 | 4.69 | 4.85 | 4.74 | 5.00 |

The output settles within 0.13 mV of its held level after each slew edge at every corner, and after a 10 us supply ramp from zero the output follows the input within 10.6 mV at every corner with the nominal quiescent current.

## Figures after extraction of the first cut

`signoff run signoff/fvf_sky130.toml` on the layout drawn by `lofvf layout --kit sky130`, with Magic's extraction of wiring resistance and capacitance (`parasitics = "rc"`, 10707 resistors and 954 fF) and the KLU solver, run in the work tree before the gm_gmb_swapped entry was mended. DRC, LVS, extraction and every spec row passed in that run. The faults check caught six of its eight entries, missed m5c_double_l as expected, and stopped on gm_gmb_swapped in error, because that entry's expected text was printed by the clean run too. The figures below are that run's. Against the capacitance-only extraction of the first cut, the wire resistance raises rout by 8 ohm at ss_cold and sf and moves every other figure by 3 % or less.

| corner | gain | rout (ohm) | bw (MHz) | peaking (dB) | sr_rise (V/us) | sr_fall (V/us) | iq (uA) | offset (mV) | input range (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.975 | 162 | 23.1 | 0.47 | 9.2 | 26.0 | 60.5 | 2.9 | 40.9 |
| tt_low | 0.969 | 159 | 22.1 | 0.32 | 8.8 | 23.8 | 59.0 | 6.5 | 33.5 |
| ss_hot | 0.971 | 193 | 18.3 | 0.77 | 7.9 | 19.3 | 59.2 | 5.3 | 31.4 |
| ss_cold | 0.966 | 89 | 28.9 | 0.43 | 10.3 | 33.7 | 56.5 | 10.0 | 30.3 |
| ff_hot | 0.964 | 253 | 16.2 | 0.40 | 7.3 | 16.1 | 61.7 | -7.4 | 31.5 |
| ff_cold | 0.972 | 146 | 26.5 | 0.21 | 9.8 | 30.6 | 60.9 | 2.3 | 42.0 |
| sf | 0.970 | 122 | 23.1 | 0.20 | 8.8 | 26.4 | 57.4 | 8.6 | 32.1 |
| fs | 0.960 | 199 | 20.8 | 0.34 | 8.3 | 20.8 | 60.6 | 3.7 | 30.0 |

All 40 mismatch samples pass at each of the five yield corners. The wiring capacitance at x lowers the peaking and the bandwidth against the schematic. The settling error stays under 0.02 mV and the start-up error under 10 mV at every corner. The bounding box is 7601 um2.

### Mismatch on the schematic and after extraction

The offset spread was compared at tt_low with 300 samples on each netlist.

| netlist | command | offset mean (mV) | offset standard deviation (mV) | passing samples |
|---|---|---|---|---|
| extracted, wiring R and C | `signoff sim signoff/fvf_sky130.toml mc --corner tt_low --samples 300` | 6.93 | 5.32 | 300 of 300 |
| schematic | the same with `--schematic` | 6.42 | 5.55 | 300 of 300 |

A standard deviation estimated from n samples spreads by about 1/sqrt(2(n - 1)), which is 11 % at 40 samples and 4 % at 300. The two figures differ by 4 %, less than the spread of their difference (about 6 %). The two runs also draw different samples, because the extracted netlist names and orders its devices differently, so the same seed lands on other devices. The runs therefore give no sign that extraction changes the spread. An earlier version of this page compared 40-sample figures of an earlier sizing (6.8 to 7.5 mV on the schematic) with 5.5 mV after extraction and left the cause open. Those schematic figures are not those of the current schematic, which gives 4.7 to 5.0 mV at 40 samples.

## Schematic faults that meet every row of the first cut

A random draw of schematic faults left three that meet every binding row: M14 with its gate tied to its source, M14 at a quarter of its width, and M5C at twice its length. A quarter of M14's width (0.25 um) is below the least width that the kit models for nfet_01v8_lvt, so the patch uses 0.42 um. Each fault is a patch in `tests/faults/` and ran through every bench at every corner on the schematic (`signoff sim signoff/fvf_sky130.toml BENCH --corner C --schematic`, with `--samples 40` for mc at the five yield corners). Its operating point at mid-input came from a deck with the sign-off's model header and the sources of `benches/dc.sp`.

The replica sink M5, M5C loads g with a conductance G5 = gds5 gds5C / (gm5C + gmb5C + gds5C + gds5). A change of G5 changes 1/gain by (gm1/gm2) dG5 / gmb1, and a change dI2 of the replica current moves the output by (gm1/gm2) dI2 / gmb1 downwards.

| schematic | lowest gain | largest offset (mV) | lowest sr_rise (V/us) | largest peaking (dB) | lowest yield | short of the saturation margin |
|---|---|---|---|---|---|---|
| clean | 0.957 (fs) | 10.7 (ss_cold) | 8.46 (ff_hot) | 1.76 (ss_hot) | 1.000 | M2 and M2C at ff_hot |
| m14_gate_tied | 0.939 (fs) | -16.6 (ff_hot) | 6.48 (ff_hot) | 0.36 (ss_hot) | 0.975 (ff_hot) | M5C and M13 at every corner |
| m14_quarter_w | 0.957 (fs) | -11.8 (ff_hot) | 8.31 (ff_hot) | 1.27 (ff_hot) | 1.000 | M5C at ss_hot, ss_cold and sf |
| m5c_double_l | 0.957 (fs) | 10.9 (ss_cold) | 8.42 (ff_hot) | 1.68 (ss_hot) | 1.000 | as the clean schematic |

### M14 with its gate on vss

M14 carries less than 40 pA, and M13 pulls vbn up to the supply. M5C then has 0.80 to 1.20 V of gate-source voltage and 1 to 5 mV across its channel, so it is a switch of 0.2 to 1.0 kohm and the drain of M5 follows g. M5 stays saturated, but it is no longer cascoded. G5 rises from 4 to 10 nS to gds5 itself, 0.40 to 0.66 uS, which against a gmb1 of 25 to 38 uS costs 1.5 to 1.9 % of gain. The gain row would fail at fs only if G5 reached about 1.9 uS, 3.7 times gds5 there. The drain of M5 sits 0.17 to 0.47 V higher, so M5 and the replica M2 carry 0.11 to 0.29 uA more and the output falls by 3.3 to 9.2 mV. At ff_hot this adds to the negative systematic offset and gives -16.6 mV. One of the 40 mismatch samples there reaches -25.7 mV, which leaves the yield at 0.975. The channel of M5C also couples g to vbn with 280 to 290 fF, which removes the peaking and lowers sr_rise by 1.9 to 3.6 V/us, to no less than 6.5 V/us. A 570 fF capacitor from g to vbn on the clean schematic gives the same 0 dB of peaking at tt_low and 8.9 V/us of rising slew against 8.0 V/us with the fault.

| corner | tt | tt_low | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|---|---|
| gds5 (uS) | 0.513 | 0.518 | 0.405 | 0.663 | 0.401 | 0.635 | 0.532 | 0.512 |
| gain by hand | 0.958 | 0.951 | 0.955 | 0.950 | 0.946 | 0.952 | 0.954 | 0.941 |
| gain simulated | 0.957 | 0.949 | 0.954 | 0.948 | 0.944 | 0.952 | 0.952 | 0.939 |
| offset shift by hand (mV) | -7.4 | -5.4 | -5.0 | -3.2 | -7.9 | -8.6 | -3.3 | -7.9 |
| offset shift simulated (mV) | -7.9 | -5.8 | -5.3 | -3.3 | -8.5 | -9.2 | -3.5 | -8.4 |

No row fails because the cascode of M5 is worth only 1.5 to 1.9 % of gain on this design, against 6 to 8 % of margin to the gain limit. The fault removes a function that the gain budget counts on, so the saturation check at mid-input holds M5C to its margin, and it fails by 316 to 540 mV at every corner (M13, with no current, fails too). The fault entry `m14_gate_tied` in `signoff/fvf_sky130.toml` runs that check on the patched schematic.

### M14 at 0.42 um

M14 carries the same 2.7 to 3.3 uA at 2.4 times the current density, and vbn rises by 155 to 279 mV. The square law, with the simulated threshold and the clean overdrive scaled by the square root of 1/0.42, gives the new vbn within 51 mV. n5 follows vbn up by 131 to 235 mV, and the VDS of M5C shrinks by as much. M5C leaves saturation at ss_cold (29 mV against 56 mV) and sf (46 mV against 68 mV), and keeps only 16 mV at ss_hot. Its gds rises to 112 uS at ss_cold and 58 uS at sf, G5 to 323 and 181 nS, and the gain falls by 0.0083 and 0.0052 (0.0077 and 0.0049 by hand). At the other corners the gain moves by at most 0.0011. M5 carries 84 to 103 nA more, and the output falls by 2.8 to 3.9 mV. Near its linear region the gate-drain capacitance of M5C grows to 127 to 212 fF, and the peaking falls at those corners as it does with a capacitor from g to vbn.

| corner | tt | tt_low | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|---|---|
| vbn clean (V) | 0.785 | 0.779 | 0.804 | 0.792 | 0.760 | 0.757 | 0.735 | 0.822 |
| vbn with the fault (V) | 0.994 | 0.983 | 1.083 | 0.979 | 0.986 | 0.913 | 0.926 | 1.039 |
| VDS of M5C (mV) | 264 | 140 | 104 | 29 | 287 | 319 | 46 | 246 |
| VDSsat of M5C (mV) | 63 | 64 | 87 | 56 | 83 | 48 | 68 | 64 |

No row fails for the same reason as with M14 off, and the cascode is lost only at the slow and sf corners. The saturation check fails at ss_hot, ss_cold and sf, where M5C is 34, 77 and 72 mV short, and the fault entry `m14_quarter_w` runs it.

### M5C at 4 um

At twice its length M5C has half its W/L, but its threshold is 16 to 22 mV lower than at 2 um, so its gate-source voltage rises by only 8 to 19 mV and n5 falls by as much. M5 keeps at least 147 mV of margin, and the margin of M5C changes by less than 3 mV. The longer cascode has the higher gm/gds (96 to 162 against 73 to 111), so G5 falls to 2.7 to 7.5 nS and the gain rises by less than 0.0001. The output rises by 0.2 to 0.4 mV, and the mismatch spread does not change. This change leaves every function of the design in place, and no row or check moves outside its bounds. It stays as the fault entry `m5c_double_l`, which nothing catches, and as the row `fvf_sky130:faults:m5c_double_l` on `signoff/pending`.

## The sized design

`lofvf size specs/fvf_follower.toml --kit sky130 --vdd 1.8 --vdd-low 1.6 --seed 7 --evaluations 200 --jobs 8` started from the hand start of `lofvf.hand`, not from the table above, and wrote `design/sky130/sizes.toml`; `runs/size_sky130.md` is its record. It took 200 evaluations and 25.4 minutes on this 8-core machine (24.8 of them in the refinement). Every row holds with the spec's design margin at all nine corners of the configuration, every role check at the eight locked corners, and the yield is 40 of 40 at the five yield corners with the kit's statistical models, and 40 of 40 at fs_hot.

| | hand-sized table | sized |
|---|---|---|
| M1, M2 | 80/2, nf 16 | 40/2, nf 8 |
| M1C, M2C | 40/1, nf 8 | 145/0.99, nf 29 |
| RD | 33 um | 10.7 um |
| iq at its worst corner (fs_hot) | 61.9 uA | 72.3 uA |
| summed W L of the transistors and C1 | 1836 um2 | 1873 um2 |
| least margin of a binding row | +0.055, gain at fs_hot | +0.008, gain at fs_hot |
| M2 and M2C at ff_hot | 7 and 40 mV short | saturated (+4.7 and +27 mV) |
| M2 and M2C at fs_hot | 14 and 117 mV short | 0.2 and 36 mV short |
| offset at fs_hot | -21.2 mV | -4.6 mV |
| input range at fs | 30.0 % after extraction | 26.1 % on the schematic |

The sizer halved the pair, which raises VSG2 so that the replica holds both M2 and M2C at ff_hot, widened the cascodes to lower their VDSsat, and cut RD to a third so that vcp sits higher and M2C keeps more of VSG2. The denser pair loses gmb1, which the gain at fs_hot shows. At tt_low the pull-up M9 and the shunt M3 carry 49 and 30 uA against 41 and 21 uA on the hand-sized schematic (operating points of `make check-saturation`), which is where the extra iq goes; by the hand relation rout = 1 / (gmb1 gm3 Rx) the larger gm3 makes up part of the lost gmb1. The systematic offset at fs_hot falls from -21 to -5 mV because M2C is far less deep in its linear region there, and with it the yield at fs_hot rises from 30 of 40 to 40 of 40 on the schematic. The figures at fs_hot were checked by `signoff sim signoff/fvf_sky130.toml ac --schematic --corner fs_hot` and `dc` on the netlist of `make_schematic.py --sizes design/sky130/sizes.toml`, which gave the record's gain (0.9254), rout (348.7 ohm), bw (15.91 MHz) and iq (72.27 uA), and `make check-saturation` on it found M2 and M2C short at fs_hot alone. `make schematic` types the committed schematic out from that file, and `make netlist layout` draws it with no hand edit.

### Devices

From `design/sky130/sizes.toml` (run size_sky130_seed7_200); nets and functions as in Topology.

| device | model | sized: W/L (um) x fingers | first cut |
|---|---|---|---|
| M1 | pfet_01v8_lvt | 40/2 x 8 | 80/2 x 16 |
| M2 | pfet_01v8_lvt | 40/2 x 8 | 80/2 x 16 |
| M1C | pfet_01v8_lvt | 145/0.99 x 29 | 40/1 x 8 |
| M2C | pfet_01v8_lvt | 145/0.99 x 29 | 40/1 x 8 |
| RD | res_high_po_0p35 | L = 10.7 | L = 33 |
| M12 | nfet_01v8_lvt | 20/5.57 x 4 | 20/4 x 4 |
| M3 | nfet_01v8 | 5/0.3 | 10/0.5 x 2 |
| M6 | nfet_01v8_lvt | 160/0.5 x 32 | 80/2 x 16 |
| M4 | nfet_01v8_lvt | 40/5.57 x 8 | 41.6/4 x 8 |
| M8 | nfet_01v8_lvt | 150/0.5 x 30 | 80/2 x 16 |
| M7 | nfet_01v8_lvt | 40/5.57 x 8 | 40/4 x 8 |
| M5C | nfet_01v8_lvt | 60/0.51 x 12 | 40/2 x 8 |
| M5 | nfet_01v8_lvt | 20/5.57 x 4 | 20/4 x 4 |
| M14 | nfet_01v8_lvt | 5/7.98 | 1/4 |
| M13 | pfet_01v8_lvt | 5/1.66 | 2.5/1 |
| M10 | pfet_01v8_lvt | 5/0.95 | 5/1 |
| M11 | nfet_01v8_lvt | 20/4.48 x 4 | 20/4 x 4 |
| M9 | pfet_01v8_lvt | 40/0.94 x 8 | 40/1 x 8 |
| C1 | cap_mim_m3_1 | 13.8 x 13.8 | 15 x 15 |
| MR | pfet_01v8_lvt | 0.42/19.96 | 0.42/20 |
| RZ | res_high_po_0p35 | L = 37.2 | L = 35 |
| CZ | pfet_01v8_lvt | 15/12.77 x 3 | 20/9 x 4 |

### Current budget

Quiescent currents at tt_low, mid-input, from the operating point of `python -m lofvf.saturation signoff/fvf_sky130.toml --kit sky130 --corner tt_low` on the sized schematic netlist.

| branch | current (uA) |
|---|---|
| ibias through M8, M7 | 10.0 |
| M10 diode (M11) | 6.3 |
| M13 into the vbn diode M14 | 3.2 |
| M9 pull-up, which feeds M1 (9.8), M2 (9.8) and M3 (29.8) | 49.4 |
| total from vdd | 68.8 |

The dc bench gives 68.8 uA at tt_low on the same netlist (`signoff sim signoff/fvf_sky130.toml dc --schematic --corner tt_low`), and 66.2 (ss_cold) to 72.3 uA (fs_hot) over the corners. The hand figures beside the simulated ones in `runs/size_sky130.md` are those of the hand start, which the refinement moved from. The section Hand calculations below works every row on the sized design itself.

### Hand calculations

Every row is worked by hand at tt_low (1.6 V, 27 C, in = 1.12 V) and at fs_hot (fs, 1.6 V, 125 C), where the gain keeps the least margin of any row (0.9254 on the schematic against the 0.918 that the sizing held it to). The small-signal values come from the operating point at mid-input of the sized schematic netlist (`make netlist KIT=sky130`), in the deck that `lofvf.saturation.mid_input` writes with the sign-off's model header, `set ngbehavior=hsa` and the sources of the dc bench, printing the drain current, gm, gmbs, gds and the capacitances of every transistor. That deck puts the output at the dc bench's offset (5.63 and -4.64 mV) and draws its iq (68.81 and 72.27 uA). RZ, RD and C1 come from an ac point of each element alone under the same header. The scripts that printed these values, and the ac, dc and transient runs named below, are not kept. The simulated figures are from `signoff sim signoff/fvf_sky130.toml BENCH --corner C --schematic` with the benches dc, ac, slew and startup at both corners, and mc with `--samples 40` at tt_low.

| quantity | tt_low | fs_hot |
|---|---|---|
| gm1, gmb1, gds1 (uS) | 97.7, 23.2, 15.0 | 77.9, 18.5, 13.5 |
| gm2, gds2 (uS) | 98.3, 13.5 | 76.8, 15.0 |
| gm1C, gmb1C, gds1C (uS) | 167.4, 40.3, 7.7 | 141.1, 33.4, 13.8 |
| gm2C, gmb2C, gds2C (uS) | 166.2, 39.8, 4.0 | 134.1, 31.7, 34.6 |
| gm3, gds3 (uS) | 431.5, 5.7 | 387.8, 5.4 |
| gm9, gds9 (uS) | 420.7, 11.2 | 342.4, 12.4 |
| gm4 (uS) | 150.7 | 126.9 |
| gm6, gmb6, gds6 (uS) | 253.0, 35.7, 5.06 | 200.2, 30.6, 4.21 |
| gm5, gm12, gds12 (uS) | 73.2, 76.1, 0.47 | 61.9, 64.3, 0.35 |
| G at g, G5 + gds12 / (1 + gds12 RD) (uS) | 0.489 | 0.365 |
| conductance of MR, gMR (uS) | 0.54 | 0.96 |
| I1, I2, I3, I9 (uA) | 9.81, 9.76, 29.79, 49.36 | 9.95, 9.94, 32.63, 52.52 |
| RZ, RD (kohm) | 38.0, 11.6 | 40.3, 12.3 |
| CZ, C1 (fF) | 1333, 389 | 1408, 389 |
| Cvpa, gate of M9 and drain of MR (fF) | 205 | 220 |

G5 is the conductance of the cascoded sink, gds5 gds5C / (gm5C + gmb5C + gds5C + gds5), 23 nS at tt_low and 12 nS at fs_hot.

| row | calculation | hand tt_low | simulated tt_low | hand fs_hot | simulated fs_hot |
|---|---|---|---|---|---|
| gain | gmb1 / (gmb1 + gm1 e + gds1 ed + Gx) | 0.9526 | 0.9525 | 0.9256 | 0.9254 |
| rout (ohm) | 1 / (Gm abs(gm3 + gm9 kpa) abs(Zx)) at 100 kHz | 210 | 211.2 | 347 | 348.7 |
| bw (MHz) | -3 dB point of (gmb1' / Gm) T / (1 + T) | 24.7 | 21.4 | 18.3 | 15.9 |
| peaking (dB) | peak of the same over its 1 kHz value | 1.18 | 0.94 | 1.11 | 0.79 |
| sr_rise (V/us) | above the class-A floor I3 / CL, below the linear edge | 5.96 to 17.9 | 11.38 | 6.53 to 12.9 | 8.33 |
| sr_fall (V/us) | linear edge, 0.6 x 0.3 V x gain over the 20 to 80 % time of the closed loop | 17.9 | 20.34 | 12.9 | 13.24 |
| iq (uA) | Iref + I11 (1 + I13/I11 + I9/I11) by the mirror ratios | 70.0 | 68.81 | 70.0 | 72.27 |
| offset (mV) | ((I1 - I2) - gds1 (VSD1 - VSD2)) / gmb1 | 5.85 | 5.63 | -4.36 | -4.64 |
| offset sigma (mV) | root sum of squares of sensitivity times threshold sigma | 7.19 | 6.58 | 7.06 | not run |
| yield | probability of abs(offset) <= 25 mV, offset normal | 0.996 | 1.000 | 0.998 | not run |
| settle (mV) | gm9 Rdc dvpa exp(-3 us / tau) | 0.069 | 0.106 | 0.050 | 0.053 |
| startup (mV) | abs(offset), vpa having settled | 5.85 | 5.63 | 4.36 | 4.64 |
| startup_iq (uA) | iq | 70.0 | 68.81 | 70.0 | 72.27 |
| input range (%, stretch) | (VSD1C - VDSsat1C + VSD9 - VDSsat9) / vdd | 26.4 | 30.2 | 17.8 | 24.2 |

The gain and rout need the lags of three nodes behind out. The replica gate g lags by e = (vo - vg)/vo, which solves the current balances of M2 and M2C with G at g and with vcp a share gds12 RD / (1 + gds12 RD) = 0.54 % (0.43 % at fs_hot) behind g. It is 0.42 % (0.39 %), close to G/gm2. The drain of M1 lags by ed = (gm1C (e + 0.54 %) + gds1C (1 - vx/vo)) / (gm1C + gmb1C + gds1C) = 4.49 % (8.27 %), because M1C's gds works against x, which the loop holds nearly still (vx/vo = -(gds3 + gds9 + G)/gm3 = -0.040). The current into x that moves M3's gate is Gx = (gds3 + gds9 + G)/(gm3 Rx) = 0.070 uS, with Rx = ro6 (1 + (gm6 + gmb6)/gm4) = 576 kohm (670 kohm).

The gain terms are 0.41, 0.67 and 0.07 uS against gmb1 = 23.2 uS at tt_low, and 0.30, 1.11 and 0.07 uS against 18.5 uS at fs_hot. The term that sets the gain at fs_hot is therefore gds1 ed. M1C keeps only 23 mV of its saturation margin there, so its gds is 13.8 uS, and M1's own gds of 13.5 uS turns the lag of m1d into current. The first cut's form gmb1 / (gmb1 + G) would give 0.979 and 0.981, because it leaves out both lags.

With the input held, out drives a current Gm vo into x, Gm = (gmb1 + gm1 e + gds1 ed0) / (1 + gds1 / (gm1C + gmb1C + gds1C)) = 22.7 uS (18.5 uS), where ed0 is ed with x held (4.34 % and 7.93 %) and the denominator (1.070) is the share of M1's current lost in its own gds. Zx is Rx in parallel with M1C's drain resistance Rup = ro1C + ro1 + (gm1C + gmb1C) ro1C ro1 (1.98 Mohm and 1.09 Mohm), with RZ + 1/(j w CZ) (1.19 Mohm at 100 kHz), and with C1 in series with Cvpa and gMR, so abs(Zx) is 390 kohm (366 kohm) at 100 kHz. A rise of x opens M3 and, through C1, lifts the gate of M9 by kpa = j w C1 / (j w (C1 + Cvpa) + gMR), abs(kpa) = 0.374 (0.238), so that abs(gm3 + gm9 kpa) = 537 uS (425 uS). Without M9's share the hand rout would be 260 ohm, 23 % high.

The loop gain is T = Gm (gm3 + gm9 kpa) Zx / (j w CL + gds3 + gds9), and the gain from in to out is (gmb1' / Gm) T / (1 + T), with gmb1' = gmb1 / 1.070. Above the lead-lag zero, 1/(2 pi RZ CZ) = 3.1 MHz, Zx is RZ in parallel with the capacitance at x, which is C1 in series with Cvpa (134 fF) and 15 fF of the transistors (cdd and cgd of M6, cdd of M1C, cgg of M3). T crosses unity at 15.1 MHz (11.4 MHz) with 57 (60) degrees of phase margin. The bandwidth and peaking in the table are that expression evaluated on a grid of frequencies. The bandwidth comes out 15 % high at both corners and the peaking 26 % and 40 % high. The calculation leaves out the lag of g behind out above 10 MHz, where g falls to 0.90 of out at 20 MHz in an ac run of the operating-point deck, and the drain junctions at x (capbd of M6 and M1C, 45 fF). Taken into the same calculation, the lag of g through the gate-bulk capacitance of M1 lowers the peaking by 0.4 dB (0.3 dB) and raises the bandwidth, and the junctions raise the peaking by 0.4 dB (0.2 dB) and lower the bandwidth by 1.1 MHz (0.4 MHz). With both, the peaking comes within 3 % (16 %) of the simulation and the bandwidth stays 24 % (22 %) high. The rest of the bandwidth difference was not traced.

On a rising step the bulk of M1 rises, M1 sheds current, x falls and M3 turns off, and C1 carries the fall of x onto the gate of M9, which then gives more than its quiescent 49.4 uA. Without that boost the edge runs at the class-A floor (I9 - I1 - I2)/CL = I3/CL. With no current limit the edge would follow the linear step of the closed loop, taken as a second-order response with the hand bandwidth and peaking (damping 0.51, natural frequency 19.5 MHz and 14.5 MHz), which runs from 20 to 80 % in 9.6 ns (12.9 ns). The simulated rise lies between the two at both corners. On a falling step x rises, and M3 sinks what the edge needs (about 100 uA at 20 V/us) with x about 0.12 V above its rest level by the square law (0.124 V in the copy of the slew deck described below), so the fall has no current limit and follows the linear edge. The fall is 12 % faster than the hand value at tt_low. A rise faster than the fall would mean swapped edges.

Once the loop has settled, within RZ CZ = 51 ns (57 ns), the slowest node is vpa, which MR returns to vp. The loop moves x against M9's current error (vx = -(gm9/gm3) vpa), so C1 charges from both ends and the time constant is tau = (Cvpa + C1 (1 + gm9/gm3)) / gMR = 1.81 us (1.00 us). A copy of the slew bench's deck with vpa measured gave 2.25 mV on vpa 1 us after the rising edge and 0.76 mV 3 us after it, a tail of 1.84 us. During an edge x moves by about the overdrive of M3, 2 I3/gm3 = 138 mV (168 mV), for RZ CZ plus the 25 ns of the edge, so MR puts gMR kpa 2 I3/gm3 (RZ CZ + 25 ns) = 3.7 fC (8.4 fC) onto vpa, which over the 973 fF (953 fF) of the time constant is dvpa = 3.8 mV (8.8 mV). At the start of the settle window, 3 us after the edge, 0.72 mV (0.44 mV) of it is left, and M9's current error over the low-frequency output resistance Rdc = 229 ohm (335 ohm) gives the table's figure. The hand value is the same after both edges and leaves out their difference. In the copy of the deck the output sat 0.02 mV from its held level after the rise and 0.106 mV after the fall, which is the bench's figure.

The loop sets I1 equal to the current of M6 and the replica sets I2 equal to I5 + I12. M1 and M2 share gate and source, so out - in is ((I1 - I2) - gds1 (VSD1 - VSD2)) / gmb1 with the currents and drain voltages of the operating point. At tt_low I1 exceeds I2 by 55 nA (+2.4 mV), and VSD1 is 5.4 mV below VSD2 (+3.5 mV). At fs_hot the currents differ by 15 nA (+0.8 mV), but VSD2 is 7.1 mV below VSD1 (-5.2 mV), because M2C is 36 mV short of its margin there. The offset at fs_hot takes its sign from the replica's headroom.

A threshold shift that gives M1 more current at the same terminal voltages moves out down by that current over gmb1 + gm1 e + gds1 ed + Gx = 24.4 uS (20.0 uS at fs_hot). One that adds to the current of M6 moves it up, and one that adds to I2 moves it down. M4 and M6 act on the current of M6 directly, M8 and M7 through the gate of M6, and M7 also through the sinks M5 and M12. The factor k is how far VGS moves per mV of the kit's delvto at a fixed current, 0.85 for the PMOS and 0.98 for the NMOS (run record Mismatch estimate, section Against the kit's own statistical models), and the threshold sigmas are the kit's (same record, section Mismatch of the kit). Every sign agrees with the record's, and the root sum of squares is 7.19 mV at tt_low and 7.06 mV at fs_hot. M3, M9, M5C, the bias devices and the resistors move the output by less than 0.1 mV per mV (or per %) in the record and are left out.

| device | offset per threshold shift by hand | hand at tt_low (mV/mV) | record at tt_low (mV/mV) | threshold sigma (mV) |
|---|---|---|---|---|
| M1 | -k gm1 / 24.4 uS | -3.39 | -3.361 | 1.218 |
| M2 | +k gm2 / 24.4 uS | +3.41 | +3.376 | 1.218 |
| M8 | +k gm6 gm4 / (gm4 + gm6 + gmb6) / 24.4 uS | +3.47 | +3.692 | 0.630 |
| M6 | -k gm6 gm4 / (gm4 + gm6 + gmb6) / 24.4 uS | -3.47 | -3.745 | 0.610 |
| M12 | +k gm12 / 24.4 uS | +3.05 | +3.343 | 0.517 |
| M5 | +k gm5 / 24.4 uS | +2.93 | +3.156 | 0.517 |
| M4 | -k gm4 (gm6 + gmb6) / (gm4 + gm6 + gmb6) / 24.4 uS | -3.96 | -4.333 | 0.366 |
| M7 | +k (gm6 gm4 / (gm4 + gm6 + gmb6) - gm5 - gm12) / 24.4 uS | -2.50 | -2.143 | 0.366 |
| M1C | -k gds1 / 24.4 uS | -0.52 | -0.434 | 0.909 |
| M2C | +k gds2 / 24.4 uS | +0.47 | +0.396 | 0.909 |

A mismatch sample passes when abs(offset) <= 25 mV, because gain and rout stay far from their thresholds (0.95 with a spread of 0.0014, and 211 ohm with 10 ohm, in the 40 samples). With the offset normal about 5.85 mV with 7.19 mV, a sample passes with 0.996, so 40 of 40 come out with probability 0.86 and the row's 36 of 40 with more than 0.9999. The mc bench passed 40 of 40 at tt_low, with a mean of 5.86 mV and a standard deviation of 6.58 mV, 12 % below the 7.50 mV of the 300 samples in the record (section Against the mc bench), about one standard error of a 40-sample figure (11 %). The mc bench was not run at fs_hot for this section.

The start-up figures are read 18 us after the supply has reached its level, ten times the time constant of vpa, so the startup row is the offset and startup_iq is iq. The currents of iq follow the mirror ratios of W/L: I11 = 0.622 Iref, I9 = 8.08 I11 and I13 = 0.572 I11 give 70.0 uA at every corner, against 68.8 and 72.3 uA simulated.

Below mid-input M1C leaves saturation first, because x stays at M3's gate voltage while m1d follows out, after VSD1C - VDSsat1C = 145 mV (73 mV). Above it M9 does, after VSD9 - VDSsat9 = 277 mV (212 mV). The hand range is 12 % low at tt_low and 27 % low at fs_hot. A dc sweep of the operating-point deck shows what it leaves out. The slope falls to 0.9 while M1C still has 47 mV (45 mV) over VDSsat, which shortens the lower part, and it stays above 0.9 until M9 is 81 mV (124 mV) into its linear region, which lengthens the upper part by more.

### Operating points at ff_hot, ss_cold and fs_hot

VDS and VDSsat at mid-input from `python -m lofvf.saturation signoff/fvf_sky130.toml --kit sky130 --corner ff_hot --corner ss_cold --corner fs_hot` on the sized schematic netlist; a cascode's margin is taken over VDSsat plus 50 mV. M2 and M2C are short at fs_hot alone, which is the listed miss of runs/replica_headroom_sky130.md.

| device | role | ff_hot VDS / VDSsat (V) | margin (mV) | ss_cold VDS / VDSsat (V) | margin (mV) | fs_hot VDS / VDSsat (V) | margin (mV) |
|---|---|---|---|---|---|---|---|
| M1 | saturated | 0.199 / 0.191 | +8 | 0.143 / 0.114 | +29 | 0.206 / 0.198 | +8 |
| M2 | saturated | 0.196 / 0.191 | +5 | 0.153 / 0.113 | +40 | 0.199 / 0.199 | -0.2 |
| M1C | cascode | 0.232 / 0.089 | +93 | 0.196 / 0.052 | +93 | 0.167 / 0.094 | +23 |
| M2C | cascode | 0.168 / 0.091 | +27 | 0.624 / 0.049 | +526 | 0.111 / 0.098 | -36 |
| M3 | saturated | 1.118 / 0.138 | +980 | 1.130 / 0.083 | +1046 | 1.115 / 0.141 | +973 |
| M4 | saturated | 0.457 / 0.134 | +323 | 0.576 / 0.080 | +496 | 0.504 / 0.135 | +369 |
| M6 | cascode | 0.230 / 0.062 | +118 | 0.215 / 0.037 | +128 | 0.239 / 0.063 | +126 |
| M5 | saturated | 0.230 / 0.134 | +96 | 0.127 / 0.081 | +46 | 0.223 / 0.135 | +88 |
| M5C | cascode | 0.526 / 0.062 | +414 | 0.226 / 0.036 | +139 | 0.582 / 0.062 | +470 |
| M7 | saturated | 0.457 / 0.134 | +323 | 0.579 / 0.082 | +497 | 0.504 / 0.135 | +369 |
| M8 | saturated | 0.392 / 0.062 | +329 | 0.592 / 0.037 | +555 | 0.457 / 0.063 | +394 |
| M11 | saturated | 1.159 / 0.133 | +1026 | 0.767 / 0.080 | +686 | 1.209 / 0.134 | +1075 |
| M12 | saturated | 0.700 / 0.134 | +566 | 0.293 / 0.081 | +212 | 0.742 / 0.135 | +608 |
| M14 | saturated | 0.592 / 0.237 | +355 | 0.662 / 0.139 | +523 | 0.642 / 0.240 | +402 |
| M10 | saturated | 0.440 / 0.260 | +180 | 0.833 / 0.150 | +683 | 0.391 / 0.274 | +117 |
| M13 | saturated | 1.008 / 0.249 | +759 | 0.937 / 0.144 | +793 | 0.958 / 0.261 | +697 |
| M9 | saturated | 0.480 / 0.259 | +221 | 0.469 / 0.151 | +318 | 0.484 / 0.272 | +212 |

### Figures after extraction

From `signoff run signoff/fvf_sky130.toml` on the sized layout (`make schematic netlist layout`), with wire resistance and capacitance (`parasitics = "rc"`), read from `build/signoff/fvf_sky130/spec/values.csv`; yield is the mean pass of 40 mismatch samples at its corner. Every binding row holds at every corner, and the stretch row yield_fs_hot with it. The input range (a stretch row) is 23.5 to 38.7 % of the supply against 50 %, and the bounding box 10960 um2 against 2500 um2 (7600.8 um2 for the first cut).

| row (unit) | tt | tt_low | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs | fs_hot |
|---|---|---|---|---|---|---|---|---|---|
| gain (V/V) | 0.965 | 0.953 | 0.953 | 0.951 | 0.95 | 0.96 | 0.96 | 0.931 | 0.92 |
| rout (ohm) | 226 | 226 | 260 | 142 | 316 | 215 | 169 | 299 | 375 |
| bw (MHz) | 17.4 | 16.6 | 14.7 | 20.8 | 12.7 | 18.8 | 18.0 | 14.9 | 12.4 |
| peaking (dB) | 0.0632 | 0.0593 | 0.0586 | 0.0256 | 0.0899 | 0.0582 | 0.0698 | 0.0382 | 0.0308 |
| sr_rise (V/us) | 9.18 | 8.50 | 7.68 | 10.5 | 6.92 | 9.54 | 9.38 | 7.21 | 6.09 |
| sr_fall (V/us) | 14.8 | 13.7 | 11.6 | 17.6 | 10.4 | 16.3 | 15.5 | 11.7 | 9.48 |
| iq (uA) | 70.6 | 68.9 | 69.6 | 65.7 | 72.3 | 70.6 | 67.4 | 70.3 | 73.0 |
| offset (mV) | 0.0237 | 5.18 | 4.94 | 9.18 | -0.586 | -0.414 | 7.58 | 2.72 | -5.55 |
| yield (fraction) |  | 1.00 | 1.00 |  | 1.00 |  | 0.975 | 1.00 |  |
| input_range (%) | 37.7 | 29.7 | 27.7 | 30.2 | 27.9 | 38.7 | 32.5 | 25.6 | 23.5 |
| settle (mV) | 0.005 | 0.0149 | 0.0857 | 0.062 | 0.005 | 0.003 | 0.0262 | 0.0056 | 0.0198 |
| startup (mV) | 0.024 | 5.18 | 4.94 | 8.45 | 0.586 | 0.414 | 7.57 | 2.72 | 5.55 |
| startup_iq (uA) | 70.6 | 68.9 | 69.6 | 61.7 | 72.3 | 70.6 | 67.4 | 70.3 | 73.0 |
| yield_fs_hot (fraction) |  |  |  |  |  |  |  |  | 1.00 |

Against the schematic, extraction lowers the peaking from as much as 1.29 dB (ss_cold) to under 0.1 dB, and the slew at fs_hot by about a quarter on each edge (sr_rise 6.09 against 8.33 V/us, sr_fall 9.48 against 13.24 V/us); which parasitic does it was not traced. The gain at fs_hot falls from 0.925 to 0.920, against the 0.90 limit.

### First cut against sized design

The tables below give the figures of both designs after extraction, taken from the tables of the sections Figures after extraction of the first cut and Figures after extraction and from the sentences beside them (yield, settle, start-up and the bounding box). The summed device area is from the table at the head of The sized design. The margin is the distance to the limit as a fraction of the limit, positive when the row holds. The first cut's table has eight corners and no fs_hot, and the sized design's nine, so every worst figure of the sized design at fs_hot has no counterpart in the first cut.

| figure | first cut | sized |
|---|---|---|
| iq at its worst corner (uA) | 61.7 (ff_hot) | 73.0 (fs_hot) |
| summed W L of the transistors and C1 (um2) | 1836 | 1873 |
| bounding box (um2) | 7601 | 10960 |

| row | limit | first cut, worst corner | margin | sized, worst corner | margin |
|---|---|---|---|---|---|
| gain | at least 0.90 | 0.960 (fs) | +0.067 | 0.92 (fs_hot) | +0.022 |
| rout | at most 500 ohm | 253 (ff_hot) | +0.494 | 375 (fs_hot) | +0.250 |
| bw | at least 10 MHz | 16.2 (ff_hot) | +0.62 | 12.4 (fs_hot) | +0.24 |
| peaking | at most 3 dB | 0.77 (ss_hot) | +0.74 | 0.0899 (ff_hot) | +0.970 |
| sr_rise | at least 5 V/us | 7.3 (ff_hot) | +0.46 | 6.09 (fs_hot) | +0.218 |
| sr_fall | at least 5 V/us | 16.1 (ff_hot) | +2.22 | 9.48 (fs_hot) | +0.896 |
| iq | at most 80 uA | 61.7 (ff_hot) | +0.229 | 73.0 (fs_hot) | +0.088 |
| offset | within 25 mV | 10.0 (ss_cold) | +0.60 | 9.18 (ss_cold) | +0.633 |
| yield | at least 0.90 | 1.00 (every yield corner) | +0.111 | 0.975 (sf) | +0.083 |
| settle | at most 5 mV | under 0.02 (every corner) | above +0.996 | 0.0857 (ss_hot) | +0.983 |
| startup | at most 25 mV | under 10 (every corner) | above +0.60 | 8.45 (ss_cold) | +0.662 |
| startup_iq | at most 80 uA | not tabulated | | 73.0 (fs_hot) | +0.088 |
| yield_fs_hot (stretch) | at least 0.90 | not run | | 1.00 (fs_hot) | +0.111 |
| input range (stretch) | at least 50 % | 30.0 (fs) | -0.40 | 23.5 (fs_hot) | -0.53 |
| area (stretch) | at most 2500 um2 | 7601 | -2.04 | 10960 | -3.38 |

Over the eight corners that both tables share, the sized design's least gain is 0.931 (fs, +0.034) and its greatest iq 72.3 uA (ff_hot, +0.096).

### Known limits of the sized design

- M2 and M2C stay 0.2 and 36 mV short of their saturation margin at fs_hot, a corner the configuration adds to the lock's eight; no size within the spec's bounds closes it (runs/replica_headroom_sky130.md). Every row holds there, and 40 of 40 mismatch samples pass after extraction.
- The input range is 23.4 to 40.2 % of the supply over the configuration's corners and the crossings, against the stretch row's 50 %, and the bounding box 10960 um2 against 2500 um2.
- In the crossed cascode and sink rows, a lower tile is widened wherever its stubs must step clear of the upper row's, and its mirror in the upper row is widened as far, so M6, M5C and M8 share one centroid as the pair and the sinks do. On the sized design this widens the upper M5C tile by 0.89 um and leaves the bounding box at 10960 um2 (`make netlist layout KIT=sky130`, then `signoff run signoff/fvf_sky130.toml --only drc,lvs`, which passes both). The figures after extraction above were taken before this change and have not been run again.
- M5C at twice its length is still a fault that no row or check catches.
- The objective of the sizing (iq or area) never acted in this run, because the stretch items at fs_hot never held; the iq rose from 61.9 to 72.3 uA at its worst corner against the hand-sized first cut, within the 80 uA limit.

## Known limits of the first cut

- The input range is 30 to 42 % of the supply against the stretch row's 50 %. Below mid-input the replica sink and M6 run out of headroom, and above it M9.
- M2 and M2C fall short of their saturation margin at ff_hot, as tabulated above, and at the own corner fs_hot (fs, 1.6 V, 125 C), where M2C has 102 mV against a VDSsat of 168 mV. The offset there is -21.8 mV after extraction and the mismatch yield 0.80 of 40, below its own row (yield_fs_hot, a stretch row until the sizing meets it).
- M5C at twice its length is a fault that no row or check can catch, because it leaves every function in place.
- THD, noise, drive and the loop-gain probe are not benched yet.
