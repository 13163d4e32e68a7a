# fvf_follower on sky130

`fvf_follower` is a replica-biased, bulk-driven class-AB flipped voltage follower after "High slew rate and low output resistance class-AB flipped voltage follower cell with increased current driving capability" (sections 2 and 3). The input drives the N-well of the PMOS M1, and a replica M2 with its bulk on the output sets the gate of M1, so that M1 runs at zero bulk-source voltage when the output equals the input. A level shift closes the replica below the common gate of the cascodes, and the pull-up M9 drives the rising edge in class AB through C1. The committed schematic (`design/sky130/fvf_follower.sch`) carries the sizes that `lofvf size` wrote to `design/sky130/sizes.toml` in run size_sky130_seed7_200 from the hand start of `lofvf.sizing.hand`. After extraction the layout meets all 14 items of the sign-off's spec check at the nine corners of `signoff/fvf_sky130.toml`, and misses the stretch rows of input range and area.

## Ports

| port | direction | function |
|---|---|---|
| vdd | supply | 1.8 V nominal, 1.6 V low |
| vss | ground | substrate and ground |
| in | input | N-well of M1. Every row is measured at vin_mid = 0.7 vdd (1.12 V at 1.6 V, 1.26 V at 1.8 V). The input range contains that level and lies in the upper part of the supply, and at vdd/2 the input is below it and the gain row fails. |
| out | output | Follower output. Every row is met with 5 pF, and a lighter load leaves the FVF loop little phase margin. With no load the output rings after a step. |
| ibias | input | 10 uA reference sunk by the diode stack M8, M7 |

On the extracted layout, at every corner of `signoff/fvf_sky130.toml`, the gain with the input at vdd/2 misses the gain row (`signoff sim signoff/fvf_sky130.toml ac --corner C --at vin_mid=V`, V = vdd/2), with 1 pF the peaking exceeds the peaking row's 3 dB (`--at cload=1e-12`), and with no load the slew bench's step still meets the settle row, its ringing gone by the last microsecond of each held level (`signoff sim signoff/fvf_sky130.toml slew --corner C --at cload=0`). The schematic netlist, which carries none of the layout's wiring, settles with 5 pF but oscillates after that step with no load at every corner (the same with `--schematic`), so a bench of the schematic needs the load. The phase margin itself is read here only through the peaking: the loop bench that would measure it is not written yet (`lofvf:bench:loop_sky130` on `signoff/pending`).

## Topology

The sizes are those of `design/sky130/sizes.toml` (run size_sky130_seed7_200), and the nets those of the netlist of `make netlist KIT=sky130`. Every finger is 5.5 um wide except MR's.

| device | model | W/L (um) x fingers | drain, gate, source, bulk | function |
|---|---|---|---|---|
| M1 | pfet_01v8_lvt | 77/2.5 x 14 | m1d, g, out, in | bulk-driven input |
| M2 | pfet_01v8_lvt | 77/2.5 x 14 | m2d, g, out, out | replica of M1 |
| M1C | pfet_01v8_lvt | 137.5/1.06 x 25 | x, vcp, m1d, out | cascode of M1 |
| M2C | pfet_01v8_lvt | 137.5/1.06 x 25 | vcp, vcp, m2d, out | cascode of M2, a diode on vcp that closes the replica |
| M15 | pfet_01v8_lvt | 11/2.5 x 2 | g, g, out, out | two fingers of M2 with their drain on g, source of the level shift |
| RD | res_high_po_0p35 | L = 59.6 | g to vcp | level shift I15 RD between g and vcp |
| M16 | nfet_01v8_lvt | 5.5/3.55 x 1 | vcp, n7, vss | takes I15 back out of vcp |
| M12 | nfet_01v8_lvt | 22/3.81 x 4 | vcp, n7, vss | 5 uA of the replica current |
| M3 | nfet_01v8 | 11/0.31 x 2 | out, x, vss | shunt device |
| M6 | nfet_01v8_lvt | 176/0.55 x 32 | x, ibias, n4 | common gate over M4 |
| M4 | nfet_01v8_lvt | 44/3.81 x 8 | n4, n4, vss | diode that defines Rx with M6 |
| M8, M7 | nfet_01v8_lvt | 176/0.56 x 32, 44/3.81 x 8 | reference stack carrying ibias | bias of M6 and of every sink |
| M5C, M5 | nfet_01v8_lvt | 55/0.57 x 10, 22/3.81 x 4 | vcp, vbn, n5 and n5, n7, vss | cascoded replica sink |
| M14, M13 | nfet/pfet_01v8_lvt | 5.5/5.53, 5.5/2.23 | vbn diode fed from vp | low cascode bias vbn of M5C |
| M10, M11 | pfet/nfet_01v8_lvt | 5.5/0.93, 22/4.07 x 4 | vp diode and its sink | bias of the pull-up |
| M9 | pfet_01v8_lvt | 55/1.02 x 10 | out, vpa, vdd | class-AB pull-up |
| C1 | cap_mim_m3_1 | 16.9 x 16.9 | vpa to x | couples x to the gate of M9 |
| MR | pfet_01v8_lvt | 0.45/19.84 | vpa, vss, vp, vp | sets the DC level of vpa to vp |
| RZ, CZ | res_high_po_0p35, pfet_01v8_lvt | L = 14.6, 38.5/13.02 x 7 | x to xz, xz to vdd | lead-lag compensation at x |

M1 carries the current of the M6/M4 stack, which is a copy of the reference. The replica M2 carries the sum of M5 and M12, both mirrored from M7 at the same current density as M1. With equal current, gate and source, M1 can only carry the same current as M2 when its bulk sits at its source, so out follows in. M5 is mirrored from the reference M7 and not from M4, so the replica current does not depend on the current of M1 and no positive feedback loop closes through the replica.

The replica closes on vcp, the common gate of the cascodes M1C and M2C, and the gate g of M1 and M2 sits a level shift I15 RD above it. M15 shares gate, source and bulk with M2, so it carries a share of the replica current that tracks M2's, and that current leaves g through RD alone. M16, a copy of the sinks, takes it back out of vcp, so M2 keeps I5 + I12 while I15 equals I16. Because g follows out, vcp follows out too, and the source-drain voltage of M1 and M2 is held at VSG2 + I15 RD - VSG2C. This bootstraps the output conductance of M1 out of the gain. VSD1 follows VSD2 to within the difference of VSG1C and VSG2C, because M1C runs at a VSD of 0.26 to 0.33 V at tt_low, ss_cold, ff_hot and fs_hot while the diode M2C sits at its VSG. The two differ by 3 to 9 mV at those corners (The level shift at the hot corners), and by 0 to 12 mV over the corners on the netlist of attempt 5 of runs/replica_headroom_sky130.md, which the review of the level shift ran (doc/design_review.rst, row L5). M2C is a diode and cannot leave saturation, and M2 keeps its VDSsat wherever VSG2 + I15 RD exceeds VSG2C + VDSsat2. In the first cut the replica closed on g and vcp sat one drop of RD below it, so VSD2 + VSD2C was VSG2 alone, which at the fast-PMOS hot corners (0.24 V at fs_hot on the first cut's pair, 0.31 V on the sizing before the level shift) could not hold both M2 and M2C saturated (runs/replica_headroom_sky130.md).

M6 is a common-gate stage over the diode M4, so the node x that drives M3 sees Rx = ro6 (1 + (gm6 + gmb6) / gm4), a value that tracks the corners. Shorting M6 leaves about 1/gm4 at x. M4 and M7 are drawn alike, and at tt_low M4 carries 9.5 uA against the 10.0 uA of M7 (Current budget at tt_low).

The output stage is class AB. M3 sinks whatever x asks for. M9 is biased as a copy of M10 through MR, and C1 couples the falls of x onto its gate, so M9 drives the rising edge with more than its quiescent current. MR is an on PMOS, whose 1/gds on the committed schematic runs from 0.75 Mohm (ff_cold) to 6.0 Mohm (ss_cold) (`lofvf.checks.held` in the clean runs of runs/m5c_double_l_sky130.md), so vpa settles back to vp after power-up and after each edge.

The lead-lag network RZ, CZ turns the impedance at x from Rx at low frequency to RZ above 1/(2 pi RZ CZ), which the hand start put at 3.0 MHz (runs/size_sky130.md, section Start). That holds the low-frequency loop gain for rout while the loop crosses over on RZ with the output pole alone, which sets the peaking.

## The committed design

The committed sizes come from `lofvf size specs/fvf_follower.toml --kit sky130 --vdd 1.8 --vdd-low 1.6 --jobs 8`, run size_sky130_seed7_200, with no `--start`, so the refinement began at the hand start of `lofvf.sizing.hand` (record `runs/size_sky130.md`, hand start alone `runs/hand_start_sky130.md`). The hand start met every binding row, role and yield row with its margin at its first point, 26 s after the command started. The refinement then spent the whole default cap of 200 evaluations lowering iq at its worst corner from 72.4 to 62.7 uA, and the sizes were written 1285 s after the start on 8 cores, while a faults check of `signoff run` and a bench study shared the machine.

### Sign-off after extraction

The spec check of `signoff run signoff/fvf_sky130.toml` on the committed design passed all 14 items after extraction, in two runs: the first with the former slew and startup benches, the second with the cheaper ones (runs/bench_pairs_sky130.md). Each row below is the second run's, at its worst corner over the nine; the first gave the same figures within 0.6 % (rout 383.7 ohm, bw 13.36 MHz, sr_rise 6.336 V/us, the others as below to the printed digits). DRC passed, LVS matched 24 devices and 5 ports, and Magic's extraction (`parasitics = "rc"`) gave 15233 resistors and 1267 fF of wiring. Every one of the 40 mismatch samples passed at each yield corner and at fs_hot.

| row | limit | after extraction | corner |
|---|---|---|---|
| gain | at least 0.9 | 0.9596 | fs |
| rout | at most 500 ohm | 383.5 ohm | ff_hot |
| bw | at least 10 MHz | 13.29 MHz | ff_hot |
| peaking | at most 3 dB | 1.436 dB | ss_cold |
| sr_rise | at least 5 V/us | 6.319 V/us | ff_hot |
| sr_fall | at least 5 V/us | 10.53 V/us | ff_hot |
| iq | at most 80 uA | 63.50 uA | fs_hot |
| offset | within 25 mV | 11.36 mV | ss_cold |
| yield, five corners | at least 0.9 | 1 (40 of 40 each) | |
| yield_fs_hot | at least 0.9 | 1 (40 of 40) | fs_hot |
| settle | at most 5 mV | 0.094 mV | ss_cold |
| startup | at most 25 mV | 11.08 mV | ss_cold |
| startup_iq | at most 80 uA | 63.50 uA | fs_hot |
| input range (stretch) | at least 50 % | 31.6 % | fs_hot |
| bounding box (stretch) | at most 2500 um2 | 15270 um2 | |

That run's faults check could not judge the four faults whose command is tests/test_saturation.py, because one of its cases failed on the clean design: it held M14's VDSsat under VGS - VT, which holds in strong inversion only, and the shorter M14 of this sizing runs at 102.7 mV of overdrive, where the model's VDSsat is 114.5 mV. The case now reads VDSsat straight from the same operating point, and the bound stands as a listed failing case (tests/test_saturation.py, test_vdsat_stays_under_the_overdrive). With that case mended and the cheaper slew and startup benches (runs/bench_pairs_sky130.md), the second run passed DRC, LVS, extraction and the spec check (14 of 14), and its faults check caught eight of its ten entries: cascode_short by the rout row, replica_gate_open by the offset row, input_quarter_w by the yield row, m14_gate_tied and rd_short by the saturation check, and guard_ring_removed, mr_off and gm_gmb_swapped by their own commands. It missed m5c_double_l and m14_quarter_w, which leave the cascode of the replica sink in place on this sizing (doc/design_review.rst, rows F1 and F2), and both stand on `signoff/pending`, so the verdict is open.

### Bench settings

The slew bench took `tran 0.5n 9u`, which caps ngspice's time step at 0.5 ns over 9 us (about 18,000 steps), and the startup bench `tran 5n 30u uic`. The slew bench now takes `tran 0.5n 9u 0 50n` with `.option trtol=0.01` and a source that places time points at the starts of the two settling windows, and the startup bench `tran 5n 30u 0 100n uic`, so that ngspice's truncation-error control puts the fine steps at the edges. Both decks were run with the old and the new settings on the committed design after extraction at tt and ss_cold as a second simulation (runs/bench_pairs_sky130.md, which gives every printed figure); every figure stayed within 1 % for slew rates and currents and 0.05 mV for levels and settling.

| figure | corner | old settings | new settings |
|---|---|---|---|
| sr_rise (V/us) | tt | 8.478 | 8.447 |
| sr_rise (V/us) | ss_cold | 10.547 | 10.519 |
| sr_fall (V/us) | tt | 17.206 | 17.157 |
| sr_fall (V/us) | ss_cold | 22.584 | 22.643 |
| settle (mV) | tt | 0.008 | 0.008 |
| settle (mV) | ss_cold | 0.094 | 0.094 |
| startup (mV) | tt | 1.109 | 1.109 |
| startup (mV) | ss_cold | 11.078 | 11.078 |
| startup_iq (uA) | tt | 61.043 | 61.043 |
| startup_iq (uA) | ss_cold | 54.878 | 54.884 |
| slew, wall time of `signoff sim` (s) | tt, ss_cold | 150, 156 | 17, 17 |
| startup, wall time of `signoff sim` (s) | tt, ss_cold | 57, 51 | 14, 12 |

The wall times include 7 to 9 s of extraction and LVS per run, and a sign-off run shared the machine. A larger largest step alone moved the slew rates by 2 to 11 %, so the truncation tolerance is held tight. The dc bench keeps its 5 mV sweep: a 10 mV sweep held its figures within one step of the present sweep but fails the bench's own tests, which are built on the 5 mV grid (runs/bench_dc_step_sky130.md).

### Misses that stand

The rows of `signoff/pending` that concern this design on sky130 are the uncaught faults m5c_double_l and m14_quarter_w (`fvf_sky130:faults:m5c_double_l`, `fvf_sky130:faults:m14_quarter_w`), the sizing's 1285 s against an aim of 10 minutes (`lofvf:size:sky130`), the loop, drive, THD and noise benches that are not written, the stretch rows of THD (not measured), input range and area (missed), and the symbol, LEF, Verilog-A and datasheet views that are not generated. The two `lofvf:ota:*_sky130` rows concern the recycling OTA and not this cell.

Two misses of the project's own stand outside `signoff/pending`, which holds only the locked rows and rows starting with 'tool:' (the lock check of `signoff run` fails on any other):

- The listed failing case `test_vdsat_stays_under_the_overdrive` of `tests/test_saturation.py` (a strict expected failure, printed as `x` by the tests of CI): VDSsat <= VGS - VT holds in strong inversion only, and M14 of the sizing from the hand start runs at 102.7 mV of overdrive at tt, where the model's VDSsat is 114.5 mV.
- The hand start's peaking stands 160 % over the simulated one at tt_low (1.434 against 0.552 dB, `runs/size_sky130.md`); its largest rise sits between the RZ-CZ zero and the crossover, and the cause is not found (section The hand start against simulation).

## Normal operation

### Current budget at tt_low

Quiescent currents at tt_low (1.6 V, 27 C, in = 1.12 V), from the drain currents in the log of `.venv/bin/python -m lofvf.checks.saturation signoff/fvf_sky130.toml --kit sky130 --corner tt_low --folder /tmp/sat23` on the committed netlist `build/netlist/sky130/fvf_follower.spice`.

| branch | current (uA) |
|---|---|
| ibias through M8, M7 | 10.0 |
| M10 diode (M11) | 5.0 |
| M13 into the vbn diode M14 | 1.8 |
| M9 pull-up, which feeds M1 (9.5), M2 (9.3), M15 (1.5) and M3 (22.5) | 42.7 |
| total from vdd | 59.5 |

M6 and M4 carry the 9.5 uA of M1. The sinks M5, M12 and M16 take 4.5, 5.0 and 1.3 uA out of vcp, together I2 + I15 (10.8 uA). The dc bench gave 59.46 uA at tt_low on the schematic of the same sizes (the clean runs of runs/m5c_double_l_sky130.md), and after extraction iq runs from 57.2 to 63.5 uA over the nine corners, the most at fs_hot (spec check of `signoff run`). The hand start budgeted ibias + I10 + I13 + I9 = 10.0 + 5.0 + 2.5 + 50.0 = 67.5 uA, and its own sizes drew 68.89 uA at tt_low (runs/hand_start_sky130.md).

### The hand start against simulation

The hand start is the first point of the committed run. Its hand figures are worked at tt_low and stand beside the simulated figures of its own sizes in the run record (`runs/size_sky130.md`, section Start), and at every corner in `runs/hand_start_sky130.md`, which `python -m lofvf.sizing.hand signoff/fvf_sky130.toml --kit sky130 --jobs 2 --record runs/hand_start_sky130.md` wrote. The refinement moved the sizes after that point, so these are the figures of the start and not of the committed design.

| row | hand | simulated at tt_low | hand against it | working |
|---|---|---|---|---|
| gain (V/V) | 0.9727 | 0.9669 | +1 % | gmb1 / (gmb1 + gds12 + G5) = 30.34 / (30.34 + 0.767 + 83.32n) uS |
| rout (ohm) | 205.2 | 179 | +15 % | 1 / (gmb1 gm3 abs(Zx)), gm3 = 511 uS, abs(Zx) = 314 kohm |
| bw (MHz) | 19.51 | 24.61 | -21 % | closed loop gmb1 Zx (gm3 + gm9 C1 / (C1 + cgg9)) / (s CL), crossover 12.1 MHz |
| peaking (dB) | 1.434 | 0.5523 | +160 % | the same closed loop's largest rise, at 5.94 MHz |
| sr_rise (V/us) | 8.728 | 10.72 | -19 % | class-AB peak (I9,peak - I1 - I2 - I15) / CL |
| sr_fall (V/us) | 16.15 | 25 | -35 % | 0.6 vstep over the 20 to 80 % time of the closed loop's step response |
| iq (uA) | 67.5 | 68.89 | -2 % | ibias + I10 + I13 + I9 |
| offset (mV) | 5.564 | -1.475 | not compared | mismatch sigma: pair 4.44 mV, sinks 3.35 mV |

Gain, rout, bw, sr_rise and iq land within 25 %. The hand peaking comes from the pole-zero pair of RZ and CZ, because its largest rise sits between their zero (3.0 MHz) and the crossover, and no ac run of Zx has checked it, so the cause of the difference is not found. The falling edge is a large-signal one, because x rises until M3 sinks the load's current, past the linear loop's drive, and the hand bandwidth under which the step response is taken runs low. The offset's hand figure is the mismatch sigma and the simulated one the systematic offset alone, so the two are not compared. The mismatch estimate of `lofvf.checks.mismatch`, not this figure, is set against the kit's samples.

### The rising edge

On a rising step the bulk of M1 rises, M1 sheds current, x falls and M3 turns off. C1 carries the fall of x onto the gate of M9, which then gives more than its quiescent current. Without that boost the edge would run at the class-A floor (I9 - I1 - I2 - I15) / CL = I3 / CL, which the currents of Current budget at tt_low put at 22.5 uA / 5 pF = 4.5 V/us, under the row's 5 V/us. The sr_rise row therefore rests on the class-AB boost. After extraction the rising edge is 6.34 to 10.55 V/us over the nine corners, the least at ff_hot (spec check of `signoff run`).

The hand start sizes the pull-up from the class-A floor I9 = I1 + I2 + I15 + CL SR = 10.0 + 10.0 + 1.53 + 5 pF x 6.41 V/us = 53.6 uA, where 6.41 V/us is the row's 5 V/us over 0.78 for what extraction takes. That exceeds the 53.5 uA that the iq row leaves with 7 % of room for the hot corners, so I9 is capped at 10 copies of I10 (50.0 uA) and the class-AB peak decides. x falls by M3's overdrive VGS3 - VT3 = 43 mV, within M6's headroom VGS3 - VGS4 - VDSsat6 = 142 mV. C1 / (C1 + cgg9) = 0.75 of that fall raises VSG9 by 33 mV, so M9 peaks at 65.2 uA and (I9,peak - I1 - I2 - I15) / CL = 8.73 V/us at tt_low, against a class-A floor of 5.69 V/us (runs/hand_start_sky130.md, section Working). The hand start's own sizes gave 10.72 V/us at tt_low and 8.17 to 14.31 V/us over the corners on the schematic.

On a falling step x rises and M3 sinks what the edge needs, so the fall is not limited by a bias current. After extraction it is 10.53 to 22.58 V/us, the least at ff_hot.

## Special cases

### The level shift at the hot corners

The fast PMOS at ff_hot and fs_hot gives the least VSG2, and VSD2 + VSD2C = VSG2 + I15 RD must still hold M2 at its VDSsat and M2C at its VDSsat plus 50 mV. The hand start chooses RD for that case. By hand M15, two fingers of M2, carries 1.53 uA, and RD at the top of its bounds (60 um) puts g 93 mV above vcp, against the 110 mV that M2 needs at its worst hot corner. In simulation M2 and M2C stayed saturated at ff_hot and fs_hot from the first point on (runs/size_sky130.md, and runs/hand_start_sky130.md). The committed design holds them as below, from `.venv/bin/python -m lofvf.checks.saturation signoff/fvf_sky130.toml --kit sky130 --corner ff_hot --corner fs_hot --corner ss_cold --folder /tmp/sat23hot` and the tt_low run of Current budget at tt_low. The margin is VDS less VDSsat, and for the cascode M2C less another 50 mV.

| corner | VSD1 (V) | VSD2 (V) | VSD2 + VSD2C (V) | I15 (uA) | margin of M1 (mV) | margin of M2 (mV) | margin of M2C (mV) |
|---|---|---|---|---|---|---|---|
| tt_low | 0.158 | 0.162 | 0.644 | 1.46 | +36 | +41 | +365 |
| ss_cold | 0.139 | 0.148 | 0.839 | 1.41 | +45 | +56 | +591 |
| ff_hot | 0.177 | 0.174 | 0.402 | 1.50 | +20 | +17 | +86 |
| fs_hot | 0.186 | 0.182 | 0.355 | 1.47 | +23 | +18 | +27 |

The least margins are those of M2 (17 mV at ff_hot) and M2C (27 mV at fs_hot). On the first cut M2 was 7 mV and M2C 40 mV short at ff_hot, and on the sizing before the level shift M2C was 36 mV short at fs_hot (Earlier designs).

### Start-up

The startup bench ramps the supply from zero to its level in 10 us with every node at zero (`tran uic`), and reads the output and the supply current from 28 to 30 us, 18 to 20 us after the supply has reached its level (benches/startup.sp). No loop through the replica can hold the cell at zero current, because M5 and M12 are mirrored from the reference diode M7 (doc/design_review.rst, row C1). After extraction the start-up error is 1.10 to 11.08 mV over the nine corners, the most at ss_cold, against the row's 25 mV, and startup_iq runs from 54.9 to 63.5 uA against the row's 80 uA, where iq runs from 57.2 to 63.5 uA (spec check of `signoff run`). On the schematic the start-up error equalled the magnitude of the offset within 0.06 mV at every corner, and startup_iq equalled iq within 0.4 uA, with the largest difference at ss_cold, where MR has its largest resistance (clean runs of runs/m5c_double_l_sky130.md).

### Off the model bin edges

sky130's MOS models are binned in length and in width per finger, and a size on an edge of a bin falls in either bin by how its number is written (doc/design_review.rst, row B1; runs/bin_edge_sky130.md). The spec's bounds and the sizer's grid hold every length and finger width at least 10 nm off the edges read from the kit's model cards. `make check-bins` (`python -m lofvf.kit.bins build/netlist/sky130/fvf_follower.spice --kit sky130`) finds every one of the 21 MOS devices of the committed netlist clear. The sizing before the move off the edges sat on them (Earlier designs).

### Planted faults

The faults check of `signoff run` applies the ten patches of the `[[fault]]` entries in `signoff/fvf_sky130.toml` and expects each to be caught. Its last run on the committed design caught six and could not judge four (Sign-off after extraction). M5C at twice its length (m5c_double_l) is caught by no row or check. On the committed sizes it draws M5C at 1.14 um instead of 0.57 um, which falls in the model's 1 to 2 um length bin, whose threshold is 27 to 34 mV lower and nearly cancels the halved W/L. M5C's VGS moves by -5.1 to +8.5 mV, the offset by -2.11 to +1.96 mV and the peaking by at most 2.6 %, and every row, role check and the yield keep about the same room (runs/m5c_double_l_sky130.md; doc/design_review.rst, row F1). It stands as `fvf_sky130:faults:m5c_double_l` on `signoff/pending`. The three schematic faults that met every row of the first cut (M14 with its gate on vss, M14 at 0.42 um and M5C at twice its length) are worked in Earlier designs, and all three are fault entries (m14_gate_tied, m14_quarter_w, m5c_double_l).

### Known limits of the committed design

- The input range is 31.6 to 44.0 % of the supply over the nine corners after extraction, the least at fs_hot, against the stretch row's 50 % (spec check of `signoff run`).
- The bounding box is 15270 um2 against the stretch row's 2500 um2.
- M5 keeps 1.6 mV over its VDSsat at ss_cold (the ss_cold run of `lofvf.checks.saturation` in The level shift at the hot corners).
- M5C at twice its length is a fault that no row or check catches (Planted faults).
- THD, noise, drive and the loop-gain probe are not benched yet.

## Earlier designs

The designs below came before the committed one. Their figures are the records of their own runs and were not made again on the committed sizes.

### The first cut

The hand-sized first cut has the topology of the committed design without the level shift. It had no M15 and M16, the drains of M2C and M5C sat on g, and RD carried the current of M12. `design/sky130/make_schematic.py` without `--sizes` still types out its sizes, with M15 and M16 added at its pair and sink lengths (5/2 and 5/4). Its nets were otherwise those of Topology.

| device | model | W/L (um) x fingers |
|---|---|---|
| M1, M2 | pfet_01v8_lvt | 80/2 x 16 |
| M1C, M2C | pfet_01v8_lvt | 40/1 x 8 |
| RD | res_high_po_0p35 | L = 33 (31 kohm) |
| M12 | nfet_01v8_lvt | 20/4 x 4 |
| M3 | nfet_01v8 | 10/0.5 x 2 |
| M6 | nfet_01v8_lvt | 80/2 x 16 |
| M4 | nfet_01v8_lvt | 41.6/4 x 8 |
| M8, M7 | nfet_01v8_lvt | 80/2 x 16, 40/4 x 8 |
| M5C, M5 | nfet_01v8_lvt | 40/2 x 8, 20/4 x 4 |
| M14, M13 | nfet/pfet_01v8_lvt | 1/4, 2.5/1 |
| M10, M11 | pfet/nfet_01v8_lvt | 5/1, 20/4 x 4 |
| M9 | pfet_01v8_lvt | 40/1 x 8 |
| C1 | cap_mim_m3_1 | 15 x 15 |
| MR | pfet_01v8_lvt | 0.42/20 |
| RZ, CZ | res_high_po_0p35, pfet_01v8_lvt | L = 35 (33 kohm), 20/9 x 4 |

M4 was drawn 4 % wider than M7 to return the current that the finite Rx loses between the reference drain voltage (ibias) and x. MR, an on PMOS of a few megohms, let vpa settle to vp within microseconds after power-up, and 30 us after a supply ramp the quiescent current was within 1 uA of its operating-point value at every corner. An off device in that place left vpa to leakage alone and gave 48 to 140 uA of quiescent current 30 us after the ramp. The lead-lag zero 1/(2 pi RZ CZ) sat at about 3 MHz.

#### Current budget of the first cut

Quiescent currents at tt_low, mid-input (`signoff sim signoff/fvf_sky130.toml dc --schematic`, operating point of the same deck).

| branch | current (uA) |
|---|---|
| ibias through M8, M7 | 10.0 |
| M10 diode (M11) | 5.2 |
| M13 into the vbn diode M14 | 3.1 |
| M9 pull-up, which feeds M1 (10.0), M2 (9.8) and M3 (20.8) | 40.6 |
| total from vdd | 58.9 |

The row limit is 80 uA with ibias. The measured quiescent current runs from 56.8 uA (ss_cold) to 61.3 uA (ff_hot).

#### Hand calculations of the first cut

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

##### Resistance at x and peaking

Without RZ and CZ the loop has two low poles, at x (Rx with about 300 fF, including C1 in series with M9's gate) and at the output (5 pF against a few tens of uS), and a low-frequency loop gain of gm3 Rx, about 270. Above the lead-lag zero the loop gain falls as gm3 gmb1 RZ / (2 pi f CL), which crosses unity near 10 MHz at tt, with the pole of RZ and the x capacitance above 15 MHz. RZ is the element that sets the peaking and the bandwidth, and Rx only sets rout at 100 kHz. The bounds are therefore on RZ: a larger RZ raises the peaking at ss_hot (2.8 dB with L = 43 um, 40 kohm, in a schematic run of the same benches), a smaller one lowers the bandwidth at ff_hot. The chosen 33 kohm gives at most 1.8 dB.

##### Offset

The systematic offset at mid-input, from the dc bench on the schematic:

| corner | tt | tt_low | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|---|---|
| offset (mV) | 2.9 | 6.9 | 5.8 | 10.7 | -8.1 | 2.0 | 8.9 | 4.2 |

The spread comes from the current that Rx loses at x, which changes with the level of x, and from ff_hot, where VSG2 is only 0.29 V and M2C leaves saturation (table below), so that VSD2 drops below VSD1.

A 1 mV shift of the threshold of one device moves the output by the amounts below (operating point at tt_low with a 1 mV source in series with the gate). Every other device moves it by less than 0.5 mV per mV.

| device | M1, M2 | M4 | M6 | M8 | M5 | M12 | M7 |
|---|---|---|---|---|---|---|---|
| offset per threshold shift (mV/mV) | 3.8 | 3.5 | 3.1 | 3.0 | 2.9 | 2.9 | 2.2 |

The sizer's mismatch estimate (`lofvf/checks/mismatch.py`, run record `runs/mismatch_sky130.md`) shifts each device's threshold parameter delvto instead of adding a gate source, and gives 3.33 mV/mV for M1 and M2, because at this bias a PMOS's VGS moves only 0.87 mV per mV of threshold. With the kit's matching constants it predicts an offset sigma of 5.47 mV at tt_low, 1.4 % below the 5.55 mV of 300 mismatch samples on the schematic.

The sinks count as much as the input pair because the offset is the sink current error divided by gmb1. The mismatch runs with the kit's statistical models (`signoff sim signoff/fvf_sky130.toml mc --corner C --schematic --samples 40`) gave a standard deviation of 4.7 to 5.0 mV at the five yield corners, under the 10.7 mV budget, and every sample passed. With the systematic part added in quadrature the total is 9.4 mV at ff_hot, the worst corner.

#### Operating points of the first cut

VDS and VDSsat of every transistor at mid-input, 1.6 V, in magnitudes, from `python -m lofvf.checks.saturation signoff/fvf_sky130.toml` on the schematic netlist. The margin is VDS less VDSsat, and for the cascodes less another 50 mV.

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

#### Simulated figures on the schematic of the first cut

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

#### Figures after extraction of the first cut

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

##### Mismatch on the schematic and after extraction

The offset spread was compared at tt_low with 300 samples on each netlist.

| netlist | command | offset mean (mV) | offset standard deviation (mV) | passing samples |
|---|---|---|---|---|
| extracted, wiring R and C | `signoff sim signoff/fvf_sky130.toml mc --corner tt_low --samples 300` | 6.93 | 5.32 | 300 of 300 |
| schematic | the same with `--schematic` | 6.42 | 5.55 | 300 of 300 |

A standard deviation estimated from n samples spreads by about 1/sqrt(2(n - 1)), which is 11 % at 40 samples and 4 % at 300. The two figures differ by 4 %, less than the spread of their difference (about 6 %). The two runs also draw different samples, because the extracted netlist names and orders its devices differently, so the same seed lands on other devices. The runs therefore give no sign that extraction changes the spread. An earlier version of this page compared 40-sample figures of an earlier sizing (6.8 to 7.5 mV on the schematic) with 5.5 mV after extraction and left the cause open. Those schematic figures are not those of the current schematic, which gives 4.7 to 5.0 mV at 40 samples.

#### Schematic faults that meet every row of the first cut

A random draw of schematic faults left three that meet every binding row: M14 with its gate tied to its source, M14 at a quarter of its width, and M5C at twice its length. A quarter of M14's width (0.25 um) is below the least width that the kit models for nfet_01v8_lvt, so the patch uses 0.42 um. Each fault is a patch in `tests/faults/` and ran through every bench at every corner on the schematic (`signoff sim signoff/fvf_sky130.toml BENCH --corner C --schematic`, with `--samples 40` for mc at the five yield corners). Its operating point at mid-input came from a deck with the sign-off's model header and the sources of `benches/dc.sp`.

The replica sink M5, M5C loads g with a conductance G5 = gds5 gds5C / (gm5C + gmb5C + gds5C + gds5). A change of G5 changes 1/gain by (gm1/gm2) dG5 / gmb1, and a change dI2 of the replica current moves the output by (gm1/gm2) dI2 / gmb1 downwards.

| schematic | lowest gain | largest offset (mV) | lowest sr_rise (V/us) | largest peaking (dB) | lowest yield | short of the saturation margin |
|---|---|---|---|---|---|---|
| clean | 0.957 (fs) | 10.7 (ss_cold) | 8.46 (ff_hot) | 1.76 (ss_hot) | 1.000 | M2 and M2C at ff_hot |
| m14_gate_tied | 0.939 (fs) | -16.6 (ff_hot) | 6.48 (ff_hot) | 0.36 (ss_hot) | 0.975 (ff_hot) | M5C and M13 at every corner |
| m14_quarter_w | 0.957 (fs) | -11.8 (ff_hot) | 8.31 (ff_hot) | 1.27 (ff_hot) | 1.000 | M5C at ss_hot, ss_cold and sf |
| m5c_double_l | 0.957 (fs) | 10.9 (ss_cold) | 8.42 (ff_hot) | 1.68 (ss_hot) | 1.000 | as the clean schematic |

##### M14 with its gate on vss

M14 carries less than 40 pA, and M13 pulls vbn up to the supply. M5C then has 0.80 to 1.20 V of gate-source voltage and 1 to 5 mV across its channel, so it is a switch of 0.2 to 1.0 kohm and the drain of M5 follows g. M5 stays saturated, but it is no longer cascoded. G5 rises from 4 to 10 nS to gds5 itself, 0.40 to 0.66 uS, which against a gmb1 of 25 to 38 uS costs 1.5 to 1.9 % of gain. The gain row would fail at fs only if G5 reached about 1.9 uS, 3.7 times gds5 there. The drain of M5 sits 0.17 to 0.47 V higher, so M5 and the replica M2 carry 0.11 to 0.29 uA more and the output falls by 3.3 to 9.2 mV. At ff_hot this adds to the negative systematic offset and gives -16.6 mV. One of the 40 mismatch samples there reaches -25.7 mV, which leaves the yield at 0.975. The channel of M5C also couples g to vbn with 280 to 290 fF, which removes the peaking and lowers sr_rise by 1.9 to 3.6 V/us, to no less than 6.5 V/us. A 570 fF capacitor from g to vbn on the clean schematic gives the same 0 dB of peaking at tt_low and 8.9 V/us of rising slew against 8.0 V/us with the fault.

| corner | tt | tt_low | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|---|---|
| gds5 (uS) | 0.513 | 0.518 | 0.405 | 0.663 | 0.401 | 0.635 | 0.532 | 0.512 |
| gain by hand | 0.958 | 0.951 | 0.955 | 0.950 | 0.946 | 0.952 | 0.954 | 0.941 |
| gain simulated | 0.957 | 0.949 | 0.954 | 0.948 | 0.944 | 0.952 | 0.952 | 0.939 |
| offset shift by hand (mV) | -7.4 | -5.4 | -5.0 | -3.2 | -7.9 | -8.6 | -3.3 | -7.9 |
| offset shift simulated (mV) | -7.9 | -5.8 | -5.3 | -3.3 | -8.5 | -9.2 | -3.5 | -8.4 |

No row fails because the cascode of M5 is worth only 1.5 to 1.9 % of gain on this design, against 6 to 8 % of margin to the gain limit. The fault removes a function that the gain budget counts on, so the saturation check at mid-input holds M5C to its margin, and it fails by 316 to 540 mV at every corner (M13, with no current, fails too). The fault entry `m14_gate_tied` in `signoff/fvf_sky130.toml` runs that check on the patched schematic.

##### M14 at 0.42 um

M14 carries the same 2.7 to 3.3 uA at 2.4 times the current density, and vbn rises by 155 to 279 mV. The square law, with the simulated threshold and the clean overdrive scaled by the square root of 1/0.42, gives the new vbn within 51 mV. n5 follows vbn up by 131 to 235 mV, and the VDS of M5C shrinks by as much. M5C leaves saturation at ss_cold (29 mV against 56 mV) and sf (46 mV against 68 mV), and keeps only 16 mV at ss_hot. Its gds rises to 112 uS at ss_cold and 58 uS at sf, G5 to 323 and 181 nS, and the gain falls by 0.0083 and 0.0052 (0.0077 and 0.0049 by hand). At the other corners the gain moves by at most 0.0011. M5 carries 84 to 103 nA more, and the output falls by 2.8 to 3.9 mV. Near its linear region the gate-drain capacitance of M5C grows to 127 to 212 fF, and the peaking falls at those corners as it does with a capacitor from g to vbn.

| corner | tt | tt_low | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|---|---|
| vbn clean (V) | 0.785 | 0.779 | 0.804 | 0.792 | 0.760 | 0.757 | 0.735 | 0.822 |
| vbn with the fault (V) | 0.994 | 0.983 | 1.083 | 0.979 | 0.986 | 0.913 | 0.926 | 1.039 |
| VDS of M5C (mV) | 264 | 140 | 104 | 29 | 287 | 319 | 46 | 246 |
| VDSsat of M5C (mV) | 63 | 64 | 87 | 56 | 83 | 48 | 68 | 64 |

No row fails for the same reason as with M14 off, and the cascode is lost only at the slow and sf corners. The saturation check fails at ss_hot, ss_cold and sf, where M5C is 34, 77 and 72 mV short, and the fault entry `m14_quarter_w` runs it.

##### M5C at 4 um

At twice its length M5C has half its W/L, but its threshold is 16 to 22 mV lower than at 2 um, so its gate-source voltage rises by only 8 to 19 mV and n5 falls by as much. M5 keeps at least 147 mV of margin, and the margin of M5C changes by less than 3 mV. The longer cascode has the higher gm/gds (96 to 162 against 73 to 111), so G5 falls to 2.7 to 7.5 nS and the gain rises by less than 0.0001. The output rises by 0.2 to 0.4 mV, and the mismatch spread does not change. This change leaves every function of the design in place, and no row or check moves outside its bounds. It stays as the fault entry `m5c_double_l`, which nothing catches, and as the row `fvf_sky130:faults:m5c_double_l` on `signoff/pending`.

#### Known limits of the first cut

- The input range is 30 to 42 % of the supply against the stretch row's 50 %. Below mid-input the replica sink and M6 run out of headroom, and above it M9.
- M2 and M2C fall short of their saturation margin at ff_hot, as tabulated above, and at the own corner fs_hot (fs, 1.6 V, 125 C), where M2C has 102 mV against a VDSsat of 168 mV. The offset there is -21.8 mV after extraction and the mismatch yield 0.80 of 40, below its own row (yield_fs_hot, a stretch row until the sizing meets it).
- M5C at twice its length is a fault that no row or check can catch, because it leaves every function in place.
- THD, noise, drive and the loop-gain probe are not benched yet.

### The sizing off the model bin edges (run size_sky130_started_seed7_60)

Every device of the sizing below, run size_sky130_started_seed7_150, sat on a model bin edge (Off the model bin edges): 5 um fingers, the pair and M15 at 2 um, M6 at 0.5 um, MR 0.42 um wide. The sizes that followed were those of `lofvf size specs/fvf_follower.toml --kit sky130 --vdd 1.8 --vdd-low 1.6 --start runs/start_offedge_sky130.toml --evaluations 60 --jobs 6`, run size_sky130_started_seed7_60, whose record the sizing from the hand start has since replaced in `runs/size_sky130.md`. It started from the sizes below moved off the edges (5.5 um fingers at the same counts, the pair and M15 at 2.02 um, M6 and M8 at 0.52 um, MR 0.45 um wide), and the refinement lengthened the pair and M15 to 2.22 um, narrowed the cascodes to 26 fingers and shortened M14 to 7.22 um. `make check-bins` finds every one of the 21 MOS devices at least 10 nm from every edge.

| | before (size_sky130_started_seed7_150) | off the edges (size_sky130_started_seed7_60) |
|---|---|---|
| M1, M2 | 40/2 x 8 | 44/2.22 x 8 |
| M15 | 5/2 | 5.5/2.22 |
| M1C, M2C | 135/1.08 x 27 | 143/1.08 x 26 |
| M6 | 160/0.5 x 32 | 176/0.52 x 32 |
| M8 | 150/0.51 x 30 | 165/0.52 x 30 |
| M14 | 5/7.97 | 5.5/7.22 |
| other transistors and CZ | 5 um a finger | the same counts and lengths at 5.5 um a finger |
| MR | 0.42/19.94 | 0.45/19.94 |
| least margin of a binding item, schematic | +0.006, the yield estimate at sf | +0.011, the yield estimate at sf (run record, section Rows at their worst corner) |
| samples passing at tt_low, ss_hot, ff_hot, sf, fs and fs_hot, schematic | 38, 40, 40, 38, 38, 40 | 39, 40, 40, 39, 38, 40 |

The full sizes of that run stand below beside the committed ones.

| device | off the edges (size_sky130_started_seed7_60) | committed (size_sky130_seed7_200) |
|---|---|---|
| M1, M2 | 44/2.22 x 8 | 77/2.5 x 14 |
| M15 | 5.5/2.22 | 11/2.5 x 2 |
| M1C, M2C | 143/1.08 x 26 | 137.5/1.06 x 25 |
| RD | L = 49.9 | L = 59.6 |
| M4, M7 | 44/5.58 x 8 | 44/3.81 x 8 |
| M5, M12 | 22/5.58 x 4 | 22/3.81 x 4 |
| M16 | 5.5/5.19 | 5.5/3.55 |
| M5C | 44/0.52 x 8 | 55/0.57 x 10 |
| M3 | 5.5/0.3 | 11/0.31 x 2 |
| M6 | 176/0.52 x 32 | 176/0.55 x 32 |
| M8 | 165/0.52 x 30 | 176/0.56 x 32 |
| M9 | 44/0.94 x 8 | 55/1.02 x 10 |
| M10 | 5.5/0.86 | 5.5/0.93 |
| M11 | 22/4.47 x 4 | 22/4.07 x 4 |
| M13 | 5.5/1.86 | 5.5/2.23 |
| M14 | 5.5/7.22 | 5.5/5.53 |
| C1 | 13.8 x 13.8 | 16.9 x 16.9 |
| MR | 0.45/19.94 | 0.45/19.84 |
| RZ | L = 37.1 | L = 14.6 |
| CZ | 16.5/12.79 x 3 | 38.5/13.02 x 7 |

`signoff run signoff/fvf_sky130.toml` on that design passed the spec check after extraction, 14 of 14 items, with the stretch rows unmet as before (input range 25.5 % at fs_hot, bounding box 11700 um2); the faults check of that run could not apply the three planted faults that change a size, since their patches named the former sizes, and they are now written from the committed sizes by tests/faults/make_size_patches.py. The subsections of the next section were worked on the sizes of run size_sky130_started_seed7_150, before the move off the edges, and are not worked again here.

### The sizing before the move off the edges (run size_sky130_started_seed7_150)

The sizes of run size_sky130_started_seed7_150, committed to `design/sky130/sizes.toml` at commit 2108b9c, came from `lofvf size specs/fvf_follower.toml --kit sky130 --vdd 1.8 --vdd-low 1.6 --seed 7 --evaluations 150 --jobs 5 --start runs/start_levelshift_sky130.toml`, run size_sky130_started_seed7_150, whose record stood in `runs/size_sky130.md` at that commit. It started from the sizes of the earlier run size_sky130_seed7_200 (record `runs/size_sky130_seed7_200.md`, not the committed run of the same name), which `lofvf size` had sized from the hand start before the level shift, with M15, M16 and RD of the level shift as attempt 5 of `runs/replica_headroom_sky130.md` drew them. Every row holds with the spec's design margin at all nine corners of the configuration, every role check holds at all nine, fs_hot included, and the confirmation with the kit's statistical models passed 38 to 40 of 40 samples at the five yield corners and 40 of 40 at fs_hot.

The start was taken from a sizes file because the hand start did not carry the level shift far enough. From the hand start, a run with the same settings (seed 7, 200 evaluations, stopped at 130) had not met M2 at ff_hot, its best candidate 9 % of the required VDS short. The hand start chose RD for an 18 mV shift, while its own candidate needed about 68 mV at ff_hot, because its estimates of VSG2C and VDSsat2 there run low. A first run from the sizes file with the yield's sizing margin at 0.05 (record `runs/size_sky130_started_yield_margin_0.05.md`) lowered iq to 65.4 uA but left 36 of 40 samples passing at tt_low and sf, the least the yield row allows, because the estimate put the offset sigma 11 % under the samples' (7.18 against 8.03 mV at tt_low). The spec's margin on the yield was raised to 0.09, so that each sample must pass with 0.981 by the estimate, and the run was repeated.

| | before the level shift (size_sky130_seed7_200) | with the level shift (size_sky130_started_seed7_150) |
|---|---|---|
| M1C, M2C | 145/0.99, nf 29 | 135/1.08, nf 27 |
| RD | 10.7 um, carrying I12 | 49.9 um, carrying I15 |
| M15, M16 | none | 5/2 and 5/5.19, one finger each |
| M5C | 60/0.51, nf 12 | 40/0.52, nf 8 |
| M10 | 5/0.95 | 5/0.86 |
| iq at its worst corner (fs_hot), schematic | 72.3 uA | 65.4 uA |
| summed W L of the transistors and C1 | 1873 um2 | 1907 um2 |
| least margin of a binding item, schematic | +0.008, gain at fs_hot | +0.006, the yield estimate at sf (next: rout at fs_hot, 396.7 ohm against the 400 it must clear) |
| M2 and M2C at fs_hot | 0.2 and 36 mV short | +5 and +30 mV |
| offset at fs_hot, schematic | -4.6 mV | +1.6 mV |
| samples passing at the yield corners, schematic | 40 of 40 | 38 to 40 of 40 |

The level shift gives M2C a diode's headroom, so the sizer could narrow the cascodes again and lengthen them. The shorter M10 carries the same current at a lower VSG, which M9 copies at a smaller ratio, so M9 and with it iq fall by 7 uA. M5C, whose drain now sits a level shift lower, is narrower and keeps its margin at ss_cold (+98 mV, M5 +19 mV). The sizer spends the margins down to the spec's design margins, and M1 and M2 keep 5 to 6 mV at ff_hot and fs_hot.

#### Devices

From `design/sky130/sizes.toml` as run size_sky130_started_seed7_150 wrote it, before the move off the edges (the sizes that followed in The sizing off the model bin edges, the committed ones in Topology); nets and functions as in Topology.

| device | model | size_sky130_started_seed7_150: W/L (um) x fingers | before the level shift | first cut |
|---|---|---|---|---|
| M1 | pfet_01v8_lvt | 40/2 x 8 | 40/2 x 8 | 80/2 x 16 |
| M2 | pfet_01v8_lvt | 40/2 x 8 | 40/2 x 8 | 80/2 x 16 |
| M15 | pfet_01v8_lvt | 5/2 | none | none |
| M1C | pfet_01v8_lvt | 135/1.08 x 27 | 145/0.99 x 29 | 40/1 x 8 |
| M2C | pfet_01v8_lvt | 135/1.08 x 27 | 145/0.99 x 29 | 40/1 x 8 |
| RD | res_high_po_0p35 | L = 49.9 | L = 10.7 | L = 33 |
| M12 | nfet_01v8_lvt | 20/5.58 x 4 | 20/5.57 x 4 | 20/4 x 4 |
| M16 | nfet_01v8_lvt | 5/5.19 | none | none |
| M3 | nfet_01v8 | 5/0.3 | 5/0.3 | 10/0.5 x 2 |
| M6 | nfet_01v8_lvt | 160/0.5 x 32 | 160/0.5 x 32 | 80/2 x 16 |
| M4 | nfet_01v8_lvt | 40/5.58 x 8 | 40/5.57 x 8 | 41.6/4 x 8 |
| M8 | nfet_01v8_lvt | 150/0.51 x 30 | 150/0.5 x 30 | 80/2 x 16 |
| M7 | nfet_01v8_lvt | 40/5.58 x 8 | 40/5.57 x 8 | 40/4 x 8 |
| M5C | nfet_01v8_lvt | 40/0.52 x 8 | 60/0.51 x 12 | 40/2 x 8 |
| M5 | nfet_01v8_lvt | 20/5.58 x 4 | 20/5.57 x 4 | 20/4 x 4 |
| M14 | nfet_01v8_lvt | 5/7.97 | 5/7.98 | 1/4 |
| M13 | pfet_01v8_lvt | 5/1.86 | 5/1.66 | 2.5/1 |
| M10 | pfet_01v8_lvt | 5/0.86 | 5/0.95 | 5/1 |
| M11 | nfet_01v8_lvt | 20/4.47 x 4 | 20/4.48 x 4 | 20/4 x 4 |
| M9 | pfet_01v8_lvt | 40/0.94 x 8 | 40/0.94 x 8 | 40/1 x 8 |
| C1 | cap_mim_m3_1 | 13.8 x 13.8 | 13.8 x 13.8 | 15 x 15 |
| MR | pfet_01v8_lvt | 0.42/19.94 | 0.42/19.96 | 0.42/20 |
| RZ | res_high_po_0p35 | L = 37.1 | L = 37.2 | L = 35 |
| CZ | pfet_01v8_lvt | 15/12.79 x 3 | 15/12.77 x 3 | 20/9 x 4 |

#### Current budget

Quiescent currents at tt_low, mid-input, from the drain currents in the log of `python -m lofvf.checks.saturation signoff/fvf_sky130.toml --kit sky130 --corner tt_low` on the schematic netlist of `make netlist KIT=sky130`.

| branch | current (uA) |
|---|---|
| ibias through M8, M7 | 10.0 |
| M10 diode (M11) | 6.3 |
| M13 into the vbn diode M14 | 2.4 |
| M9 pull-up, which feeds M1 (9.7), M2 (9.6), M15 (1.4) and M3 (22.6) | 43.3 |
| total from vdd | 62.1 |

The sinks M5, M12 and M16 take 4.7, 5.0 and 1.3 uA out of vcp, together I2 + I15 (11.0 uA). The dc bench gives 62.1 uA at tt_low on the same netlist (`signoff sim signoff/fvf_sky130.toml dc --schematic --corner tt_low`), and 59.8 (ss_cold) to 65.4 uA (fs_hot) over the nine corners with the same command at each corner. The record of the sizing run (Sizing run size_sky130_started_seed7_150, section Start) gives no hand figures, because that run started from the sizes of a file. The section Hand calculations below works every row on the sizes of this run itself.

#### Hand calculations

Every row is worked by hand at tt_low (1.6 V, 27 C, in = 1.12 V) and at fs_hot (fs, 1.6 V, 125 C), where rout keeps the least margin of any row (396.6 ohm on the schematic against the 400 ohm that the sizing held it to). The small-signal values come from the operating point at mid-input of the schematic netlist of `make netlist KIT=sky130`, in the deck that `lofvf.checks.saturation.mid_input` writes with the sign-off's model header, `set ngbehavior=hsa` and the sources of the dc bench, printing the drain current, gm, gmbs, gds, the capacitance matrix, the overlap capacitances cgso and cgdo and the junction capacitances of every transistor. That deck puts the output at the dc bench's offset (8.45 and 1.60 mV) and draws its iq (62.07 and 65.42 uA). RZ, RD and C1 come from an ac point at 100 kHz of each element alone at its operating voltages under the same header. The scripts that printed these values, and the ac, dc and transient runs named below, are not kept. The simulated figures are from `signoff sim signoff/fvf_sky130.toml BENCH --corner C --schematic` with the benches dc, ac, slew and startup at both corners, and mc with `--samples 40` at both corners. Values at fs_hot follow in parentheses.

| quantity | tt_low | fs_hot |
|---|---|---|
| gm1, gmb1, gds1 (uS) | 97.2, 23.15, 15.06 | 77.3, 18.40, 13.77 |
| gm2, gds2 (uS) | 97.5, 13.36 | 77.0, 13.85 |
| gm15, gds15 (uS) | 14.32, 0.107 | 11.09, 0.475 |
| gm1C, gmb1C, gds1C (uS) | 163.7, 39.3, 5.96 | 138.3, 33.0, 9.07 |
| gm2C, gmb2C, gds2C (uS) | 161.2, 38.6, 3.23 | 136.9, 32.7, 11.30 |
| gm3, gds3 (uS) | 354.7, 4.60 | 323.6, 4.37 |
| gm9, gds9 (uS) | 386.8, 9.99 | 317.3, 10.96 |
| gm4 (uS) | 150.0 | 126.4 |
| gm6, gmb6, gds6 (uS) | 251.5, 35.5, 5.30 | 199.2, 30.4, 4.44 |
| gm8, gmb8 (uS) | 257.2, 36.3 | 200.9, 30.7 |
| gm5, gm12, gm16 (uS) | 70.5, 76.1, 20.3 | 60.1, 64.3, 17.1 |
| gds5, gds12, gds16 (uS) | 4.21, 0.469, 0.126 | 2.54, 0.354, 0.095 |
| G at vcp, G5 + gds12 + gds16 (uS) | 0.652 | 0.480 |
| conductance of MR, gMR (uS) | 0.561 | 0.982 |
| I1, I2, I15, I16 (uA) | 9.749, 9.633, 1.351, 1.327 | 9.900, 9.860, 1.350, 1.347 |
| I3, I9 (uA) | 22.56, 43.30 | 25.33, 46.44 |
| RZ, RD (kohm) | 37.9, 50.6 | 40.2, 53.7 |
| level shift I15 RD (mV) | 68.4 | 72.5 |
| CZ, C1 (fF) | 1348, 389 | 1413, 389 |
| Cvpa, gate of M9 and drain of MR (fF) | 201 | 217 |
| capacitance at x from M6, M1C and M3 (fF) | 114 | 132 |

G is the conductance of the sinks at vcp. G5 is that of the cascoded sink, gds5 gds5C / (gm5C + gmb5C + gds5C + gds5), 58 nS at tt_low and 31 nS at fs_hot.

| row | calculation | hand tt_low | simulated tt_low | hand fs_hot | simulated fs_hot |
|---|---|---|---|---|---|
| gain | gmb1 / (gmb1 + gm1 e + gds1 ed + Gx) | 0.9530 | 0.9528 | 0.9363 | 0.9361 |
| rout (ohm) | 1 / (Gm abs(gm3 + gm9 kpa) abs(Zx)) at 100 kHz | 252 | 253.3 | 395 | 396.6 |
| bw (MHz) | -3 dB point of (Gin / Gm) T / (1 + T) | 25.2 | 23.2 | 17.8 | 16.4 |
| peaking (dB) | peak of the same over its 1 kHz value | 0.87 | 0.84 | 0.92 | 0.92 |
| sr_rise (V/us) | above the class-A floor I3 / CL, below the linear edge | 4.51 to 18.2 | 11.03 | 5.07 to 12.7 | 8.23 |
| sr_fall (V/us) | linear edge, 0.6 x 0.3 V x gain over the 20 to 80 % time of the closed loop | 18.2 | 19.97 | 12.7 | 13.31 |
| iq (uA) | Iref + I11 (1 + I13/I11 + I9/I11) by the mirror ratios | 64.8 | 62.07 | 64.8 | 65.42 |
| offset (mV) | ((I1 - I5 - I12) + (I15 - I16) - gds1 (VSD1 - VSD2)) / gmb1 | 8.66 | 8.45 | 1.60 | 1.60 |
| offset sigma (mV) | root sum of squares of sensitivity times threshold sigma | 7.14 | 8.03 | 7.10 | 7.88 |
| yield | probability of abs(offset) <= 25 mV, offset normal | 0.989 | 0.950 | 0.999 | 1.000 |
| settle (mV) | gm9 Rdc dvpa exp(-3 us / tau) | 0.072 | 0.090 | 0.050 | 0.044 |
| startup (mV) | abs(offset), vpa having settled | 8.66 | 8.45 | 1.60 | 1.60 |
| startup_iq (uA) | iq | 64.8 | 62.07 | 64.8 | 65.42 |
| input range (%, stretch) | (VSD1C - VDSsat1C + VSD9 - VDSsat9) / vdd | 28.1 | 30.2 | 19.8 | 24.2 |

The gain needs the lags of three nodes behind out. The replica closes on vcp, where the diode M2C delivers the current of M2 and RD that of M15, and the sinks, whose conductance is G, take both out. When out rises, M2 and M15 must feed the extra current G dvcp, so their common gate g lags by e = (vo - vg)/vo, which solves the current balances of M2, M15, M2C and RD with G at vcp. It is 0.523 % (0.475 %), close to G/(gm2 + gm15 + gds15) = 0.58 % (0.54 %), less what the lag of m2d adds to M2's current through gds2. The level shift follows VSG2, because M15 is a diode at the same gate and source, so vcp lags g by RD (gm15 + gds15) e and ec = (1 + (gm15 + gds15) RD) e = 1.73 e = 0.905 % (1.62 e = 0.770 %). The drain of M1 lags by ed = (gm1C ec + gds1C (1 - vx/vo)) / (gm1C + gmb1C + gds1C) = 3.69 % (5.87 %), because M1C's gds works against x, which the loop holds nearly still (vx/vo = -(gds3 + gds9 + G)/gm3 = -0.043 and -0.049). The current into x that moves M3's gate is Gx = (gds3 + gds9 + G)/(gm3 Rx) = 0.078 uS (0.077 uS), with Rx = ro6 (1 + (gm6 + gmb6)/gm4) = 549 kohm (634 kohm). An ac run of the operating-point deck gives 0.52 %, 0.91 % and 3.72 % for e, ec and ed at 1 kHz at tt_low.

The gain terms are 0.51, 0.56 and 0.08 uS against gmb1 = 23.15 uS at tt_low, and 0.37, 0.81 and 0.08 uS against 18.40 uS at fs_hot. The term that sets the gain at fs_hot is gds1 ed. There M1C keeps 48 mV of its saturation margin and its gds is 9.1 uS, and M1's own gds of 13.8 uS turns the lag of m1d into current. The first cut's form gmb1 / (gmb1 + G) would give 0.973 and 0.975, because it leaves out every lag.

With the input held, out drives a current Gm vo into x, Gm = (gmb1 + gm1 e + gds1 ed0) / (1 + gds1 / (gm1C + gmb1C + gds1C)) = 22.6 uS (18.2 uS), where ed0 is ed with x held (3.56 % and 5.62 %) and the denominator (1.072 and 1.076) is the share of M1's current lost in its own gds. Zx is Rx in parallel with M1C's drain resistance Rup = ro1C + ro1 + (gm1C + gmb1C) ro1C ro1 (2.49 Mohm and 1.55 Mohm), with RZ + 1/(j w CZ) (1.18 Mohm and 1.13 Mohm at 100 kHz), and with C1 in series with Cvpa and gMR, so abs(Zx) is 393 kohm (391 kohm) at 100 kHz. A rise of x opens M3 and, through C1, lifts the gate of M9 by kpa = j w C1 / (j w (C1 + Cvpa) + gMR), abs(kpa) = 0.364 (0.232), so that abs(gm3 + gm9 kpa) = 448 uS (357 uS). Without M9's share the hand rout would be 318 ohm (435 ohm), 26 % (10 %) high.

The loop gain is T = Gm (gm3 + gm9 kpa) Zx / Yo, with Yo = j w CL + gds3 + gds9 + Yr, where Yr is what out feeds M1, M2 and M15 per volt. Gm and Gin are the currents into x per volt of out and of in with x held, and the gain from in to out is (Gin / Gm) T / (1 + T), with Gin = -gmb1 / 1.072 at low frequency. Above 1 MHz Gm and Gin come from the same current balances with the capacitances of M1, M2, M15, M1C and M2C as the operating point prints them (capacitance matrix, overlaps and junctions) and the drain capacitances of the sinks at vcp. In that solution g falls to 0.92 (0.90) of out at 10 MHz while vcp rises to 1.06 (1.06) of it, as in the ac run of the operating-point deck (0.92 and 1.06, and 0.90 and 1.06 at fs_hot). Above the lead-lag zero, 1/(2 pi RZ CZ) = 3.1 MHz (2.8 MHz), Zx is RZ in parallel with the capacitance at x, which is C1 in series with Cvpa (132 fF and 139 fF) and the 114 fF (132 fF) of M6, M1C and M3, 42 fF of which is the gate overlap of M6. T crosses unity at 13.9 MHz (9.7 MHz) with 61 (62) degrees of phase margin. The bandwidth and peaking in the table are the closed loop evaluated on a grid of frequencies. The bandwidth comes out 8 % (9 %) high, and the peaking 3 % (less than 1 %) high. Without the capacitances of M1, M2, M15 and M2C, and those of M1C away from x, the same calculation gives 20.1 MHz and 1.65 dB (15.1 MHz and 1.51 dB). The capacitances at g, vcp and the drains of M1 and M2 therefore lower the peaking by 0.8 dB (0.6 dB) and raise the bandwidth by 25 % (18 %). An ac run of the operating-point deck with RZ, CZ and C1 taken out shows 123 fF at x at tt_low, 9 fF more than the hand sum, all of it at the drain of M6. Taken into the calculation it lowers the hand bandwidth to 24.8 MHz. The rest of the bandwidth difference was not traced.

On a rising step the bulk of M1 rises, M1 sheds current, x falls and M3 turns off, and C1 carries the fall of x onto the gate of M9, which then gives more than its quiescent 43.3 uA (46.4 uA). In the copy of the slew deck described below, M9 peaks at about 85 uA (73 uA), read from the supply current less Iref, M10 and M13. Without that boost the edge runs at the class-A floor (I9 - I1 - I2 - I15)/CL = I3/CL, which at tt_low lies below the row's 5 V/us, so the row rests on the boost. With no current limit the edge would follow the linear step of the closed loop, taken as a second-order response with the hand bandwidth and peaking (damping 0.54 and 0.53, natural frequency 20.5 MHz and 14.4 MHz), which runs from 20 to 80 % in 9.4 ns (13.3 ns). The simulated rise lies between the two at both corners. On a falling step x rises, and M3 sinks what the edge needs (about 100 uA at 20 V/us beside its own 22.6 uA) with x about 0.17 V above its rest level by the square law on 2 I3/gm3 = 127 mV (0.139 V in the copy of the slew deck), so the fall has no current limit and follows the linear edge. The fall is 9 % (5 %) faster than the hand value. A rise faster than the fall would mean swapped edges.

Once the loop has settled, within RZ CZ = 51 ns (57 ns), the slowest node is vpa, which MR returns to vp. The loop moves x against M9's current error (vx = -(gm9/gm3) vpa), so C1 charges from both ends and the time constant is tau = (Cvpa + C1 (1 + gm9/gm3)) / gMR = 1.81 us (1.01 us). A copy of the slew bench's deck with vpa, x and out measured gave a tail of 1.83 us (1.03 us) on vpa. During an edge x moves by about the overdrive of M3, 2 I3/gm3 = 127 mV (157 mV), for RZ CZ plus the 25 ns of the edge, so MR puts gMR kpa 2 I3/gm3 (RZ CZ + 25 ns) = 3.6 fC (8.1 fC) onto vpa, with kpa = C1/(C1 + Cvpa) = 0.66 (0.64), which over the 1014 fF (988 fF) of the time constant is dvpa = 3.5 mV (8.2 mV). At the start of the settle window, 3 us after the edge, 0.67 mV (0.41 mV) of it is left, and M9's current error over the low-frequency output resistance Rdc = 1 / (Gm gm3 (Rx parallel with Rup)) = 278 ohm (378 ohm) gives the table's figure. In the copy of the deck x moved by 125 and 139 mV (107 and 119 mV) on the rise and the fall, and vpa sat 0.75 and 0.68 mV (0.21 and 0.23 mV) from its rest 3 us after them, so the hand charge is right at tt_low and twice the simulated one at fs_hot (4.2 mV extrapolated back to the edge from the tail). The bench's figure is the one after the fall, at the low level of the step (in = 0.97 V). There M1C keeps only 26 mV over its VDSsat (it is 28 mV short of it at fs_hot), and the ac run of the operating-point deck at that input gives 478 ohm (932 ohm) at 1 kHz against 275 ohm (373 ohm) at mid-input. The output moved 0.132 mV (0.195 mV) per mV of vpa after the fall, against gm9 Rdc = 0.107 (0.120) at mid-input. The hand value leaves out this higher output resistance at the low level, which puts it 20 % low at tt_low. At fs_hot the two errors nearly cancel. After the rise the output sat 0.032 mV (0.008 mV) from its held level.

The loop sets I1 equal to the current of M6. I15 leaves g through RD into vcp, so the replica sets I2 + I15 equal to I5 + I12 + I16, and I2 is I5 + I12 less the current error I15 - I16 of the level shift. M1 and M2 share gate and source, so out - in is ((I1 - I5 - I12) + (I15 - I16) - gds1 (VSD1 - VSD2)) / gmb1 with the currents and drain voltages of the operating point. At tt_low I1 exceeds I5 + I12 by 92 nA (+3.98 mV), I15 exceeds I16 by 24 nA (+1.05 mV), and VSD1 is 5.6 mV below VSD2 (+3.63 mV). At fs_hot the three terms are 38 nA (+2.04 mV), 3 nA (+0.18 mV) and VSD1 0.8 mV above VSD2 (-0.62 mV). M2C holds its margin at fs_hot with the level shift, so the drain voltages no longer give the offset there its sign.

A threshold shift that gives M1 more current at the same terminal voltages moves out down by that current over Gtot = gmb1 + gm1 e + gds1 ed + Gx = 24.29 uS (19.66 uS). One that adds to the current of M6 moves it up by l = 1 + gds1 / (gm1C + gmb1C + gds1C) = 1.072 (1.076) times as much, because M1 must also make up what it loses in its own gds. A current that the sinks draw from vcp reaches M1 through the shared gate with the share r = 0.944 (0.935), and a current error of M2, M15 or M2C with the shares r2 = 0.886 (0.868), r15 = 0.863 (0.921) and r2C = 0.058 (0.066). These shares come from the same current balances as e and include l. M4 and M6 act on the current of M6 directly, M8 and M7 through the gate of M6, and M7 also through the sinks M5, M12 and M16. When M7 raises n7, M8's body effect raises the gate of M6 by 1 + gmb8/gm8 = 1.141 times as much. M5C and M14 move the drain of M5, and with it M5's current through gds5. The share a5 = (gm5C + gmb5C + gds5C) / (gm5C + gmb5C + gds5C + gds5) = 0.970 of a change of M5's current passes its cascode. The factor k is how far VGS moves per mV of the kit's delvto at a fixed current, 0.846 for the PMOS and 0.976 for the NMOS, and the threshold sigmas are the kit's. Those factors, the sigmas and the record column come from `python -m lofvf.checks.mismatch signoff/fvf_sky130.toml --kit sky130 --corner tt_low --record build/mismatch.md` on the netlist of this run (sections Against the kit's own statistical models, Mismatch of the kit and Contributions at tt_low of the record it writes), not from the run record Mismatch estimate (`runs/mismatch_sky130.md`), which was made on the sizing before the level shift. Every sign agrees with the record's and every magnitude is within 8 % of it. The root sum of squares is 7.14 mV at tt_low and 7.10 mV at fs_hot, against the record's 7.16 mV at tt_low. M3, M13, M9, M10, M11 and the resistors move the output by less than 0.1 mV per mV (or per %) in the record, 0.50 mV in quadrature together, and are left out. M11 and M10 act through vp, which moves M9 and M13 the opposite ways.

| device | offset per threshold shift by hand | hand at tt_low (mV/mV) | record at tt_low (mV/mV) | threshold sigma (mV) |
|---|---|---|---|---|
| M1 | -k gm1 / Gtot | -3.38 | -3.356 | 1.218 |
| M2 | +k gm2 r2 / Gtot | +3.01 | +2.989 | 1.218 |
| M8 | +k l gm6 gm4 / (gm4 + gm6 + gmb6) / Gtot | +3.72 | +3.691 | 0.624 |
| M6 | -k l gm6 gm4 / (gm4 + gm6 + gmb6) / Gtot | -3.72 | -3.743 | 0.610 |
| M4 | -k l gm4 (gm6 + gmb6) / (gm4 + gm6 + gmb6) / Gtot | -4.24 | -4.335 | 0.365 |
| M12 | +k gm12 r / Gtot | +2.88 | +2.973 | 0.516 |
| M15 | +k gm15 r15 / Gtot | +0.43 | +0.432 | 3.444 |
| M5 | +k gm5 a5 r / Gtot | +2.59 | +2.672 | 0.516 |
| M16 | +k gm16 r / Gtot | +0.77 | +0.795 | 1.071 |
| M7 | +k ((1 + gmb8/gm8) l gm6 gm4 / (gm4 + gm6 + gmb6) - (gm12 + gm16 + a5 gm5) r) / Gtot | -2.00 | -2.167 | 0.365 |
| M1C | -k gm1C gds1 / (gm1C + gmb1C + gds1C) / Gtot | -0.41 | -0.440 | 0.902 |
| M2C | +k gm2C r2C / Gtot | +0.33 | +0.350 | 0.902 |
| M5C | +k gds5 gm5C / (gm5C + gmb5C + gds5C + gds5) r / Gtot | +0.13 | +0.133 | 1.196 |
| M14 | -k gds5 gm5C / (gm5C + gmb5C + gds5C + gds5) r / Gtot | -0.13 | -0.133 | 0.864 |

A mismatch sample passes when abs(offset) <= 25 mV, because gain and rout stay far from their thresholds (0.949 to 0.955 and 229 to 273 ohm in the 40 samples at tt_low, 0.924 to 0.941 and 366 to 428 ohm at fs_hot). With the offset normal about 8.66 mV with 7.14 mV, a sample passes with 0.989, so 40 of 40 come out with probability 0.64 and the row's 36 of 40 with more than 0.9999. The mc bench passed 38 of 40 at tt_low, the two others at 25.7 and 26.5 mV, with a mean of 9.67 mV and a standard deviation of 8.03 mV. That is 12 % above the hand sigma, about one standard error of a 40-sample figure (11 %), and the sizing's confirmation run gave the same 8.03 mV (run record Sizing run size_sky130_started_seed7_150, section Yield: estimate and confirmation). At fs_hot the bench passed 40 of 40 with a mean of 2.75 mV and a standard deviation of 7.88 mV, 11 % above the hand sigma.

The start-up figures are read 18 to 20 us after the supply has reached its level, ten times the time constant of vpa, so the startup row is the offset and startup_iq is iq. The currents of iq follow the mirror ratios of W/L: I11 = 0.624 Iref, I9 = 7.32 I11 and I13 = 0.462 I11 give 64.8 uA at every corner, against 62.1 and 65.4 uA simulated. At tt_low M13, drawn 1.86 um long against the 0.86 um of the diode M10, carries 2.45 uA against the ratio's 2.89 uA, and M9 43.3 uA against 45.7 uA.

Below mid-input M1C leaves saturation first, because x stays at M3's gate voltage while m1d follows out, after VSD1C - VDSsat1C = 165 mV (98 mV). Above it M9 does, after VSD9 - VDSsat9 = 285 mV (219 mV). The hand range is 7 % low at tt_low and 18 % low at fs_hot.

#### Operating points at ff_hot, ss_cold and fs_hot

VDS and VDSsat at mid-input from `python -m lofvf.checks.saturation signoff/fvf_sky130.toml --kit sky130 --corner ff_hot --corner ss_cold --corner fs_hot` on the schematic netlist of `make netlist KIT=sky130`, read from the log of each corner. A cascode's margin is taken over VDSsat plus 50 mV.

| device | role | ff_hot VDS / VDSsat (V) | margin (mV) | ss_cold VDS / VDSsat (V) | margin (mV) | fs_hot VDS / VDSsat (V) | margin (mV) |
|---|---|---|---|---|---|---|---|
| M1 | saturated | 0.196 / 0.191 | +6 | 0.144 / 0.114 | +30 | 0.204 / 0.198 | +6 |
| M2 | saturated | 0.196 / 0.190 | +6 | 0.153 / 0.112 | +42 | 0.203 / 0.198 | +5 |
| M15 | saturated | 0.363 / 0.191 | +172 | 0.776 / 0.111 | +664 | 0.309 / 0.199 | +109 |
| M1C | cascode | 0.260 / 0.093 | +117 | 0.215 / 0.054 | +110 | 0.196 / 0.097 | +48 |
| M2C | cascode | 0.232 / 0.093 | +89 | 0.693 / 0.050 | +593 | 0.178 / 0.098 | +30 |
| M3 | saturated | 1.123 / 0.126 | +997 | 1.133 / 0.075 | +1057 | 1.121 / 0.129 | +992 |
| M4 | saturated | 0.457 / 0.134 | +323 | 0.576 / 0.080 | +496 | 0.504 / 0.134 | +369 |
| M6 | cascode | 0.210 / 0.062 | +97 | 0.199 / 0.037 | +112 | 0.218 / 0.063 | +105 |
| M5 | saturated | 0.182 / 0.134 | +48 | 0.100 / 0.082 | +19 | 0.176 / 0.135 | +41 |
| M5C | cascode | 0.513 / 0.064 | +399 | 0.186 / 0.038 | +98 | 0.565 / 0.064 | +451 |
| M7 | saturated | 0.457 / 0.134 | +323 | 0.579 / 0.082 | +497 | 0.504 / 0.135 | +369 |
| M8 | saturated | 0.392 / 0.062 | +329 | 0.591 / 0.037 | +555 | 0.457 / 0.063 | +394 |
| M11 | saturated | 1.177 / 0.133 | +1044 | 0.779 / 0.080 | +698 | 1.227 / 0.134 | +1093 |
| M12 | saturated | 0.695 / 0.134 | +561 | 0.286 / 0.082 | +205 | 0.740 / 0.135 | +606 |
| M16 | saturated | 0.695 / 0.134 | +561 | 0.286 / 0.081 | +205 | 0.740 / 0.134 | +606 |
| M14 | saturated | 0.557 / 0.210 | +347 | 0.644 / 0.126 | +518 | 0.607 / 0.212 | +395 |
| M10 | saturated | 0.422 / 0.251 | +171 | 0.821 / 0.142 | +678 | 0.372 / 0.265 | +108 |
| M13 | saturated | 1.043 / 0.234 | +809 | 0.956 / 0.139 | +817 | 0.993 / 0.246 | +747 |
| M9 | saturated | 0.476 / 0.246 | +231 | 0.466 / 0.143 | +324 | 0.478 / 0.259 | +219 |

No device is short at any of the three corners, and the command exits with status 0. The least margins are those of the pair, from 5.3 mV (M2 at fs_hot) to 5.8 mV (M1 at fs_hot), followed by M5 with 19 mV at ss_cold. At fs_hot M2C keeps 30 mV, where it was 36 mV short before the level shift, and the diode M15, whose drain sits on g, keeps 109 mV.

#### Figures after extraction

From `signoff run signoff/fvf_sky130.toml` on the layout of the sizes of run size_sky130_started_seed7_150 (`make schematic netlist layout` at commit 2108b9c), with wire resistance and capacitance (`parasitics = "rc"`), read from `build/signoff/fvf_sky130/spec/values.csv`. DRC, LVS and extraction passed, and all 13 spec items. Every binding row holds at every corner, and every one of the 40 mismatch samples passes at each yield corner and at fs_hot (yield and yield_fs_hot are 1.00). The input range (a stretch row) is 23.8 to 38.8 % of the supply against 50 %, and the bounding box 11470 um2 against 2500 um2.

| row (unit) | tt | tt_low | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs | fs_hot |
|---|---|---|---|---|---|---|---|---|---|
| gain (V/V) | 0.964 | 0.954 | 0.956 | 0.951 | 0.953 | 0.958 | 0.959 | 0.938 | 0.934 |
| rout (ohm) | 269 | 264 | 300 | 159 | 374 | 258 | 197 | 338 | 414 |
| bw (MHz) | 20.1 | 19.4 | 16.8 | 24.9 | 14.4 | 22.1 | 21.2 | 17.4 | 14.5 |
| peaking (dB) | 0.326 | 0.182 | 0.366 | 1.37 | 0.246 | 0.172 | 0.278 | 0.152 | 0.148 |
| sr_rise (V/us) | 9.18 | 8.58 | 7.90 | 11.0 | 6.85 | 9.31 | 9.37 | 7.41 | 6.41 |
| sr_fall (V/us) | 15.2 | 14.1 | 12.2 | 18.4 | 10.5 | 16.4 | 16.0 | 12.2 | 9.99 |
| iq (uA) | 63.8 | 62.2 | 63.2 | 59.4 | 65.4 | 63.4 | 61.0 | 63.5 | 66.2 |
| offset (mV) | 2.29 | 7.59 | 6.74 | 12.0 | 3.01 | 2.52 | 10.4 | 4.64 | -0.434 |
| yield (fraction) | | 1.00 | 1.00 | | 1.00 | | 1.00 | 1.00 | |
| input_range (%) | 37.8 | 29.9 | 27.8 | 29.5 | 28.0 | 38.8 | 31.2 | 25.7 | 23.8 |
| settle (mV) | 0.003 | 0.0521 | 0.123 | 0.164 | 0.007 | 0.003 | 0.093 | 0.0326 | 0.0367 |
| startup (mV) | 2.29 | 7.59 | 6.74 | 11.4 | 3.01 | 2.52 | 10.4 | 4.64 | 0.434 |
| startup_iq (uA) | 63.8 | 62.2 | 63.2 | 56.5 | 65.4 | 63.4 | 61.1 | 63.5 | 66.2 |
| yield_fs_hot (fraction) | | | | | | | | | 1.00 |

Against the sizing before the level shift after extraction, the gain at fs_hot rises from 0.920 to 0.934, the bandwidth at ff_hot from 12.7 to 14.4 MHz and iq at its worst corner falls from 73.0 to 66.2 uA, while rout at fs_hot rises from 375 to 414 ohm and the offset at ss_cold from 9.2 to 12.0 mV. The peaking at ss_cold is 1.37 dB against 0.03 dB, the largest of any corner (1.15 dB on the schematic), and the review of the level shift found that capacitance at vcp raises the peaking there (finding L1 of doc/design_review.rst). Against `signoff sim signoff/fvf_sky130.toml ac --schematic` at four corners, extraction lowers the bandwidth by 7 % (ff_hot, 15.5 to 14.4 MHz), 12 % (fs_hot), 16 % (tt_low) and 23 % (ss_cold, 32.2 to 24.9 MHz), and raises rout by 11 to 18 ohm at tt_low, fs_hot, ss_cold and ff_hot.

#### First cut against the sizings before and with the level shift

The figures of the three designs after extraction come from the tables of the sections Figures after extraction of the first cut and Figures after extraction, from the sentences beside them (yield, settle, start-up and the bounding box), and for the sizing before the level shift from the sign-off run recorded in the earlier version of this page (the earlier run size_sky130_seed7_200, commit e837995). The summed device area is from the tables at the head of The sizing before the move off the edges. The margin is the distance to the limit as a fraction of the limit, positive when the row holds. The first cut's table has eight corners and no fs_hot, so the sized designs' worst figures at fs_hot have no counterpart there.

| figure | first cut | before the level shift | size_sky130_started_seed7_150 |
|---|---|---|---|
| iq at its worst corner (uA) | 61.7 (ff_hot) | 73.0 (fs_hot) | 66.2 (fs_hot) |
| summed W L of the transistors and C1 (um2) | 1836 | 1873 | 1907 |
| bounding box (um2) | 7601 | 10960 | 11470 |

| row | limit | first cut, worst corner | margin | before the level shift | margin | size_sky130_started_seed7_150 | margin |
|---|---|---|---|---|---|---|---|
| gain | at least 0.90 | 0.960 (fs) | +0.067 | 0.920 (fs_hot) | +0.022 | 0.934 (fs_hot) | +0.038 |
| rout | at most 500 ohm | 253 (ff_hot) | +0.494 | 375 (fs_hot) | +0.250 | 414 (fs_hot) | +0.172 |
| bw | at least 10 MHz | 16.2 (ff_hot) | +0.62 | 12.4 (fs_hot) | +0.24 | 14.4 (ff_hot) | +0.44 |
| peaking | at most 3 dB | 0.77 (ss_hot) | +0.74 | 0.0899 (ff_hot) | +0.970 | 1.37 (ss_cold) | +0.543 |
| sr_rise | at least 5 V/us | 7.3 (ff_hot) | +0.46 | 6.09 (fs_hot) | +0.218 | 6.41 (fs_hot) | +0.282 |
| sr_fall | at least 5 V/us | 16.1 (ff_hot) | +2.22 | 9.48 (fs_hot) | +0.896 | 9.99 (fs_hot) | +0.998 |
| iq | at most 80 uA | 61.7 (ff_hot) | +0.229 | 73.0 (fs_hot) | +0.088 | 66.2 (fs_hot) | +0.173 |
| offset | within 25 mV | 10.0 (ss_cold) | +0.60 | 9.18 (ss_cold) | +0.633 | 12.0 (ss_cold) | +0.520 |
| yield | at least 0.90 | 1.00 (every yield corner) | +0.111 | 0.975 (sf) | +0.083 | 1.00 (every yield corner) | +0.111 |
| settle | at most 5 mV | under 0.02 (every corner) | above +0.996 | 0.0857 (ss_hot) | +0.983 | 0.164 (ss_cold) | +0.967 |
| startup | at most 25 mV | under 10 (every corner) | above +0.60 | 8.45 (ss_cold) | +0.662 | 11.4 (ss_cold) | +0.544 |
| startup_iq | at most 80 uA | not tabulated | | 73.0 (fs_hot) | +0.088 | 66.2 (fs_hot) | +0.173 |
| yield_fs_hot (stretch) | at least 0.90 | not run | | 1.00 (fs_hot) | +0.111 | 1.00 (fs_hot) | +0.111 |
| input range (stretch) | at least 50 % | 30.0 (fs) | -0.40 | 23.5 (fs_hot) | -0.53 | 23.8 (fs_hot) | -0.52 |
| area (stretch) | at most 2500 um2 | 7601 | -2.04 | 10960 | -3.38 | 11470 | -3.59 |

#### Sizing for area

The same command with `--objective area` (run size_sky130_area_started_seed7_150, 150 evaluations with 3 simulations at once, record `runs/size_sky130_area.md`, sizes in `runs/sizes_sky130_area.toml`) lowered the summed W L of the transistors and C1 instead of iq. Both runs started from the same sizes and met every binding and stretch item on the schematic.

| run | objective | summed W L (um2) | iq, worst corner (uA) | input range, least and most (%) | least margin of a binding item | samples passing at tt_low, ss_hot, ff_hot, sf, fs |
|---|---|---|---|---|---|---|
| size_sky130_started_seed7_150 | iq | 1907 | 65.4 | 24.2 to 39.0 | +0.006, yield estimate at sf | 38, 40, 40, 38, 38 |
| size_sky130_area_started_seed7_150 | area | 1783 | 70.0 | 25.8 to 40.0 | +0.001, yield estimate at sf | 38, 40, 40, 37, 40 |

The iq run's sizes were the ones committed, because their least binding margin is the larger of the two. The area run saved 124 um2 of device area, 6.5 %, and bought it with 4.6 uA of iq and the thinner yield margin. Its layout was not drawn. Neither sizing reaches the stretch rows: the input range stays near a quarter of the supply at fs_hot against 50 %, and the bounding box far above 2500 um2.

#### Known limits of run size_sky130_started_seed7_150

- The sizing spends the margins down to the spec's design margins. M1 and M2 keep 5 to 6 mV of saturation margin at ff_hot and fs_hot, and rout at fs_hot clears its 400 ohm design target by under 1 % on the schematic (414 ohm after extraction, against 500).
- The hand start did not then carry the level shift far enough to meet M2 at ff_hot, so run size_sky130_started_seed7_150 started from a sizes file (The sizing before the move off the edges).
- The loaded evaluator that `lofvf size` judges candidates with does not give the sign-off's figures at every corner. At ss_cold its offset is 11.34 mV where `signoff sim` gives 13.29 mV on the same netlist, and at tt_low its peaking is 1.4 % higher. Writing every size of one instance as a number in place of its parameter moves the offset at ss_cold by up to 1.7 mV, so the sizes as parameters change what the kit's corner models compute. The cause is not found, and both cases stand as listed failures in tests/test_evaluator.py. The sign-off judges the design on its own decks.
- The input range is 23.8 to 38.8 % of the supply over the configuration's corners after extraction, against the stretch row's 50 %, and the bounding box 11470 um2 against 2500 um2.
- The level shift raises the peaking: after extraction it reaches 1.37 dB at ss_cold and 2.02 dB at the crossing corner ff_cold_highrc (runs/crossings_sky130.md, On the layout with the level shift), against at most 0.14 dB on the sizing before it, within the 3 dB limit.
- M5C at twice its length is still a fault that no row or check catches. The sign-off's faults check caught the other nine entries, rd_short and the replica_gate_open of the level shift among them.
