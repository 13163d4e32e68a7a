# fvf_follower on sky130

`fvf_follower` is a replica-biased, bulk-driven class-AB flipped voltage follower after "High slew rate and low output resistance class-AB flipped voltage follower cell with increased current driving capability" (Jindal and Pandey, sections 2 and 3). The input drives the N-well of the PMOS M1, and a replica M2 with its bulk on the output sets the gate of M1, so that M1 runs at zero bulk-source voltage when the output equals the input. This page describes the first cut on sky130 (`design/sky130/fvf_follower.sch`, sized by hand).

## Ports

| port | direction | function |
|---|---|---|
| vdd | supply | 1.8 V nominal, 1.6 V low |
| vss | ground | substrate and ground |
| in | input | N-well of M1 |
| out | output | follower output, 5 pF load in every testbench |
| ibias | input | 10 uA reference sunk by the diode stack M8, M7 |

## Topology

| device | model | W/L (um) x fingers | drain, gate, source, bulk | function |
|---|---|---|---|---|
| M1 | pfet_01v8_lvt | 80/2 x 16 | m1d, g, out, in | bulk-driven input |
| M2 | pfet_01v8_lvt | 80/2 x 16 | m2d, g, out, out | replica of M1 |
| M1C, M2C | pfet_01v8_lvt | 40/1 x 8 | x or g, vcp, m1d or m2d, out | matched cascodes on one gate; the replica diode closes through M2C |
| RD | res_high_po_0p35 | L = 33 (31 kohm) | g to vcp | cascode gate one IR drop below g |
| M12 | nfet_01v8_lvt | 20/4 x 4 | vcp, n7, vss | 5 uA through RD |
| M3 | nfet_01v8 | 10/0.5 x 2 | out, x, vss | shunt device |
| M6 | nfet_01v8_lvt | 80/2 x 16 | x, ibias, n4 | common gate over M4 |
| M4 | nfet_01v8_lvt | 41.6/4 x 8 | n4, n4, vss | diode that defines Rx with M6 |
| M8, M7 | nfet_01v8_lvt | 80/2 x 16, 40/4 x 8 | reference stack carrying ibias | bias of M6 and of every sink |
| M5C, M5 | nfet_01v8_lvt | 40/2 x 8, 20/4 x 4 | g, vbn, n5 and n5, n7, vss | cascoded replica sink, 5 uA |
| M14, M13 | nfet/pfet_01v8_lvt | 1/4, 2.5/1 | vbn diode fed from vp | low cascode bias vbn of M5C |
| M10, M11 | pfet/nfet_01v8_lvt | 5/1, 20/4 x 4 | vp diode and its sink | bias of the pull-up |
| M9 | pfet_01v8_lvt | 40/1 x 8 | out, vpa, vdd | class-AB pull-up |
| C1 | cap_mim_m3_1 | 15 x 15 | vpa to x | couples x to the gate of M9 |
| MR | pfet_01v8_lvt | 0.42/20 | vpa, vss, vp, vp | sets the DC level of vpa to vp |
| RZ, CZ | res_high_po_0p35, pfet_01v8_lvt | L = 35 (33 kohm), 20/9 x 4 | x to xz, xz to vdd | lead-lag compensation at x |

M1 carries the current of the M6/M4 stack, which is a copy of the reference. The replica M2 carries the sum of M5 and M12, both mirrored from M7 at the same current density as M1. With equal current, gate and source, M1 can only carry the same current as M2 when its bulk sits at its source, so out follows in. M5 is mirrored from the reference M7 and not from M4, so the replica current does not depend on the current of M1 and no positive feedback loop closes through the replica.

The cascode gate vcp is taken from g through RD. Because g follows out, vcp follows out too, and the drain-source voltage of M1 and M2 is held constant at about VSG2 + RD x I12 - VSG1C. This bootstraps the output conductance of M1 out of the gain, and keeps VSD1 equal to VSD2 as long as M2C is saturated.

M6 is a common-gate stage over the diode M4, so the node x that drives M3 sees Rx = ro6 (1 + (gm6 + gmb6) / gm4), a value that tracks the corners. Shorting M6 leaves about 1/gm4 at x. M4 is drawn 4 % wider than M7 to return the current that the finite Rx loses between the reference drain voltage (ibias) and x.

The output stage is class AB. M3 sinks whatever x asks for. M9 is biased as a copy of M10 through MR, and C1 couples the falls of x onto its gate, so M9 drives the rising edge with more than its quiescent current. MR is an on PMOS of a few megohms, so vpa settles to vp within microseconds after power-up, and 30 us after a supply ramp the quiescent current is within 1 uA of its operating-point value at every corner. An off device in that place left vpa to leakage alone and gave 48 to 140 uA of quiescent current 30 us after the ramp.

The lead-lag network RZ, CZ turns the impedance at x from Rx at low frequency to RZ above 1/(2 pi RZ CZ), about 3 MHz. That holds the low-frequency loop gain for rout while the loop crosses over on RZ with the output pole alone, which sets the peaking.

## Current budget

Quiescent currents at tt_low, mid-input (`signoff sim signoff/fvf_sky130.toml dc --schematic`, operating point of the same deck).

| branch | current (uA) |
|---|---|
| ibias through M8, M7 | 10.0 |
| M10 diode (M11) | 5.2 |
| M13 into the vbn diode M14 | 3.1 |
| M9 pull-up, which feeds M1 (10.0), M2 (9.8) and M3 (20.8) | 40.6 |
| total from vdd | 58.9 |

The row limit is 80 uA with ibias. The measured quiescent current runs from 56.8 uA (ss_cold) to 61.3 uA (ff_hot).

## Hand calculations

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

The sinks count as much as the input pair because the offset is the sink current error divided by gmb1. The mismatch runs with the kit's statistical models (`signoff sim signoff/fvf_sky130.toml mc --schematic --samples 40`) gave a standard deviation of 6.8 to 7.5 mV at the five yield corners, under the 10.7 mV budget. With the systematic part added in quadrature the total is 10.8 mV at ff_hot, on the budget line, and the yield there is 0.95 (38 of 40).

## Operating points

VDS and VDSsat of every device at mid-input, 1.6 V, from the operating point (magnitudes).

| device | ID ff_hot (uA) | VDS ff_hot (V) | VDSsat ff_hot (V) | ID ss_cold (uA) | VDS ss_cold (V) | VDSsat ss_cold (V) |
|---|---|---|---|---|---|---|
| M8 | 10.00 | 0.448 | 0.081 | 10.00 | 0.617 | 0.050 |
| M7 | 10.00 | 0.435 | 0.118 | 10.00 | 0.564 | 0.072 |
| M6 | 10.11 | 0.194 | 0.082 | 9.84 | 0.179 | 0.051 |
| M4 | 10.11 | 0.432 | 0.116 | 9.84 | 0.561 | 0.070 |
| M5C | 4.96 | 0.489 | 0.079 | 4.76 | 0.174 | 0.047 |
| M5 | 4.96 | 0.330 | 0.118 | 4.76 | 0.226 | 0.072 |
| M12 | 5.09 | 0.630 | 0.118 | 4.78 | 0.249 | 0.072 |
| M1 | 10.11 | 0.172 | 0.145 | 9.84 | 0.125 | 0.087 |
| M1C | 10.11 | 0.315 | 0.138 | 9.84 | 0.267 | 0.082 |
| M2 | 10.04 | 0.157 | 0.146 | 9.54 | 0.132 | 0.086 |
| M2C | 10.04 | 0.137 | 0.149 | 9.54 | 0.599 | 0.077 |
| M3 | 22.58 | 1.113 | 0.122 | 19.53 | 1.131 | 0.070 |
| M11 | 5.30 | 1.177 | 0.118 | 5.13 | 0.777 | 0.072 |
| M10 | 5.30 | 0.423 | 0.245 | 5.13 | 0.823 | 0.142 |
| M13 | 3.23 | 0.840 | 0.261 | 2.77 | 0.808 | 0.152 |
| M14 | 3.23 | 0.759 | 0.358 | 2.77 | 0.791 | 0.221 |
| M9 | 42.73 | 0.486 | 0.244 | 38.92 | 0.468 | 0.143 |

Every device is saturated at both corners except M2C at ff_hot (0.137 V against 0.149 V), where M1 and M2 also sit within 30 mV of their VDSsat. The cascoded replica diode needs VSG2 to hold two saturated devices, and the low-threshold PMOS gives only 0.29 V there. This is the sky130 counterpart of the headroom limit that the plan records for ihp-sg13g2.

## Simulated figures on the schematic

`signoff sim signoff/fvf_sky130.toml BENCH --schematic` for the benches dc, ac, slew and startup, and `--samples 40` for mc, on the first-cut schematic netlist.

| corner | gain | rout (ohm) | bw (MHz) | peaking (dB) | sr_rise (V/us) | sr_fall (V/us) | iq (uA) | offset (mV) | input range (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.973 | 161 | 27.5 | 1.27 | 11.0 | 37.1 | 60.4 | 2.9 | 40.8 |
| tt_low | 0.966 | 159 | 26.3 | 1.19 | 10.5 | 33.1 | 58.9 | 6.9 | 33.1 |
| ss_hot | 0.968 | 190 | 22.0 | 1.76 | 9.5 | 26.1 | 59.4 | 5.8 | 31.3 |
| ss_cold | 0.965 | 81 | 37.2 | 1.07 | 12.7 | 49.0 | 56.8 | 10.7 | 30.9 |
| ff_hot | 0.960 | 262 | 18.3 | 1.36 | 8.5 | 21.2 | 61.3 | -8.1 | 30.9 |
| ff_cold | 0.969 | 148 | 31.6 | 0.83 | 11.6 | 45.0 | 60.3 | 2.0 | 41.7 |
| sf | 0.968 | 114 | 28.5 | 0.93 | 10.8 | 38.2 | 58.2 | 8.9 | 32.8 |
| fs | 0.957 | 206 | 24.2 | 1.24 | 9.7 | 27.6 | 59.7 | 4.2 | 29.7 |

| yield corner | tt_low | ss_hot | ff_hot | sf | fs |
|---|---|---|---|---|---|
| passing samples of 40 | 39 | 40 | 38 | 39 | 40 |

The output settles within 0.13 mV of its held level after each slew edge at every corner, and after a 10 us supply ramp from zero the output follows the input within 10.6 mV at every corner with the nominal quiescent current.

## Figures after extraction

`signoff run signoff/fvf_sky130.toml` on the layout drawn by `lofvf layout --kit sky130` (Magic extraction with wiring capacitance, 955 fF in all), in a clean clone run by `.ci/run`. The run ended in SIGNOFF PASS with DRC and LVS clean.

| corner | gain | rout (ohm) | bw (MHz) | peaking (dB) | sr_rise (V/us) | sr_fall (V/us) | iq (uA) | offset (mV) | input range (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.975 | 155 | 23.5 | 0.45 | 9.3 | 26.7 | 60.4 | 3.2 | 40.8 |
| tt_low | 0.969 | 151 | 22.3 | 0.30 | 8.8 | 24.5 | 58.9 | 6.8 | 33.4 |
| ss_hot | 0.971 | 186 | 18.4 | 0.76 | 8.0 | 19.8 | 59.1 | 5.6 | 31.2 |
| ss_cold | 0.966 | 81 | 29.6 | 0.43 | 10.4 | 35.2 | 56.3 | 10.2 | 30.3 |
| ff_hot | 0.964 | 246 | 16.3 | 0.40 | 7.3 | 16.4 | 61.6 | -7.1 | 31.6 |
| ff_cold | 0.972 | 139 | 27.1 | 0.20 | 9.9 | 31.9 | 60.8 | 2.5 | 41.9 |
| sf | 0.970 | 114 | 23.6 | 0.20 | 8.8 | 27.2 | 57.3 | 8.9 | 32.2 |
| fs | 0.960 | 191 | 21.0 | 0.33 | 8.4 | 21.4 | 60.5 | 4.0 | 29.7 |

All 40 mismatch samples pass at each of the five yield corners. The offset of the extracted samples has a standard deviation of 5.5 mV at tt_low, ff_hot and sf (read from the sample logs of the same run), against 6.8 to 7.5 mV on the schematic, where each device is one instance. The wiring capacitance at x lowers the peaking and the bandwidth against the schematic. The settling error stays under 0.02 mV and the start-up error under 10 mV at every corner. The bounding box is 7601 um2.

## Known limits of the first cut

- The input range is 30 to 42 % of the supply against the stretch row's 50 %. Below mid-input the replica sink and M6 run out of headroom, and above it M9.
- M2C leaves saturation at ff_hot, as tabulated above.
- The offset budget is met with little margin at ff_hot.
- THD, noise, drive and the loop-gain probe are not benched yet.
