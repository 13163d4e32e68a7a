# Replica headroom at fs_hot on sky130

This record gathers the attempts to hold M2 and M2C of the replica in saturation at fs_hot (fs, 1.6 V, 125 C, mid-input 1.12 V), the corner that the configuration adds to the lock's eight. `lofvf size` judges the role margins there as stretch items, and the miss stands on `signoff/pending` under `lofvf:crossings:sky130`.

## Why the replica runs short

The replica stack runs out -> M2 -> M2C -> g, with g the common gate of M1 and M2, so VSD2 + VSD2C = VSG2 whatever RD does; RD only splits VSG2 between the two. Both devices must hold their VDSsat, and M2C 50 mV more, so VSG2 must exceed VDSsat2 + VDSsat2C + 50 mV. At 125 C both devices sit in weak or moderate inversion, where BSIM4's VDSsat does not fall under about 0.15 V, while VSG2 of the low-threshold PMOS at 10 uA falls to 0.24 V. Below g, M5C and M5 need their own headroom at ss_cold, where VSG2 is largest (0.73 V on the hand-sized schematic). Above node x, M1 and M1C share out - x, with x one VGS of M3 (nfet_01v8) above ground.

## Attempt 1: the hand-sized schematic

`make check-saturation KIT=sky130` on the committed schematic (hand-sized table of `design/sky130/make_schematic.py`):

| corner | VSG2 (V) | VDSsat2 + VDSsat2C + 50 mV (V) | M2 margin (mV) | M2C margin (mV) |
|---|---|---|---|---|
| ss_cold | 0.729 | 0.212 | +62 | +455 |
| ff_hot | 0.298 | 0.344 | -7 | -40 |
| fs_hot | 0.243 | 0.373 | -14 | -117 |

## Attempt 2: a denser replica and input pair

M1 and M2 at L = 2 um with narrower W, every other device as in the hand-sized table. Each row is `python -m lofvf.saturation signoff/fvf_sky130.toml --kit sky130 --netlist N` on a copy N of `build/netlist/sky130/fvf_follower.spice` whose XM1 and XM2 lines carry the width and nf shown (nf = W / 5, and 1 at 5 um):

| W of M1 and M2 (um) | corner | VSG2 (V) | needed (V) | M2 (mV) | M2C (mV) | other devices short |
|---|---|---|---|---|---|---|
| 80 | ff_hot | 0.298 | 0.344 | -7 | -40 | none |
| 80 | fs_hot | 0.243 | 0.373 | -14 | -117 | none |
| 40 | ff_hot | 0.364 | 0.385 | +6 | -27 | none |
| 40 | fs_hot | 0.311 | 0.413 | +1 | -104 | none |
| 20 | ff_hot | 0.448 | 0.442 | +17 | -11 | M5C at ss_cold and sf, M1C at fs and fs_hot |
| 20 | fs_hot | 0.397 | 0.470 | +15 | -87 | |
| 10 | ff_hot | 0.557 | 0.519 | +29 | +9 | M1C at five corners, M5C at ss_hot, ss_cold and sf |
| 10 | fs_hot | 0.510 | 0.547 | +30 | -67 | |
| 5 | ff_hot | 0.696 | 0.620 | +41 | +35 | M1C at five corners, M5C at four, M12 at ss_cold and sf |
| 5 | fs_hot | 0.653 | 0.651 | +45 | -41 | M1 at fs_hot |

A denser pair raises VSG2 faster at 125 C than at -40 C (from 80 to 20 um: +0.154 V at fs_hot, +0.102 V at ss_cold), but the VDSsat it needs grows almost as fast, and the larger VSG2 at ss_cold pushes g into the headroom of M5C and M5, while the larger VSD1 squeezes M1C above x. Between 5 and 10 um the replica alone would close at fs_hot with a shorter RD, but then the devices above x and below g leave saturation at other corners, some of them locked. The gain also falls with the denser pair: at 20 um the ac bench gave 0.892 at fs_hot (through `lofvf.evaluator` on the same netlist), under the 0.90 limit.

## Attempt 3: the standard-threshold PMOS

The same copy with `pfet_01v8` in place of `pfet_01v8_lvt` for M1 and M2 gives VSG2 = 1.07 V at tt, which puts g at 0.19 V under the mid-input of 1.26 V: M1C, M5C and M12 leave saturation at every corner of the configuration, M1C by up to 372 mV (fs_hot). The kit has no threshold between the two.

## Attempt 4: the sizing

`lofvf size` with the role margins at fs_hot as stretch items ranks their summed shortfall right after the binding items, so every candidate that meets the binding items is also pushed towards them. Its best figure is in `runs/size_sky130_seed7_200.md`, under Stretch items.

## What would mend it

Each of these changes the schematic and the layout, which this issue leaves alone:

- a level shift that closes the replica above the cascode's drain, so that VSD2 + VSD2C is no longer capped at VSG2 (the fix that the fresh review of the sizing amendment proposed, finding A1 of doc/design_review.rst);
- M3 as a low-threshold device, which lowers x and gives M1 and M1C room for a denser pair;
- a higher mid-input level at the low supply, which is the lock's and does not change.

## Attempt 5: a level shift above the cascode's drain

The first of these remedies was simulated on a copy of the sized schematic netlist, `runs/levelshift_sky130.spice`, typed out by hand for this attempt from the netlist of `make netlist KIT=sky130`. The committed schematic, sizes, benches and sign-off files are unchanged, and nothing of this attempt is drawn in the layout.

### What was drawn

| device | committed netlist | copy |
|---|---|---|
| M2C | drain on g | drain on vcp, so its gate and drain are one net |
| M5C | drain on g | drain on vcp |
| RD | res_high_po_0p35, L = 10.7 um, g to vcp, carries I12 | removed |
| RLS | | res_high_po_0p35, L = 50 um, g to vcp, carries I15 |
| M15 | | pfet_01v8_lvt 5/2 x 1, one finger of M2: gate and drain g, source and bulk out |
| M16 | | nfet_01v8_lvt 5.36/5.57 x 1, gate n7, drain vcp, source vss |

M15 has the gate, source and bulk of M2, so it carries a share of the replica current (1.32 to 1.39 uA over the corners), and that current leaves g through RLS alone. M16 takes it back out of vcp, where M12 and M5C sink as before, so the replica keeps I2 = I5 + I12 as long as I15 = I16. With g = vcp + I15 RLS, the replica stack from out through M2 and M2C ends at vcp, one level shift below the common gate, and

VSD2 + VSD2C = VSG2 + I15 RLS, with VSD2C = VSG2C.

The level shift g - vcp is 60 to 79 mV over the nine corners (72.5 mV at fs_hot), against an RD drop of 50 to 68 mV in the committed design. Both come from the operating point of the saturation check's deck at mid-input with v(x1.g) and v(x1.vcp) printed. No capacitor is drawn across RLS (see Loop and settling).

### How the starting candidate was changed

The attempt started from a new node d2 for the drain of M2C, RLS from g down to d2, RD kept, and Ils from a PMOS copy of M10 (gate vp) into g and an NMOS copy from the M7 reference (gate n7) out of d2. Three parts of it changed.

RD and M5C must both hang on d2, because any DC current that leaves g other than through RLS must come from the Ils source. With the drain of M5C on g, RLS would carry Ils - I5, and with the top of RD on g, Ils - I12, both about 5 uA less than Ils. With RD kept between d2 and vcp, however, the gate-drain voltage of M2C stays I12 RD, so vcp falls with d2 and the shift goes to M1 and M2 while M1C above them loses it. A further copy under build/ with RLS of 50 um from g to d2 and RD of 10.7 um from d2 to vcp, the rest as drawn, left M1C 21 mV and M2C 25 mV short at fs_hot and M1C 4 mV short at fs (`python -m lofvf.saturation runs/levelshift_sky130.toml --kit sky130 --netlist N --roles runs/levelshift_sky130_roles.toml --corner fs_hot --corner ff_hot --corner fs`, N that copy). M2C gets the whole shift while vcp keeps its place against out only when the RD drop is zero, so d2 and vcp merge and RLS takes the place of RD.

The PMOS from vp was replaced because its current does not track the sink. With a 1.25/0.95 um PMOS under vp (a quarter of M10 by width), a 5/4.48 um finger of M11 under n7 and RLS of 40 um, the two carried 2.1 and 1.5 uA at tt_low, and the offset moved by +19 to +41 mV over the nine corners. With the sink widened to 7 um to match at tt_low (and RLS of 31 um), the offset still moved by -15.2 mV (ss_hot) to +0.7 mV (ff_cold), because the current of a 1.25 um PMOS against the 5 um M10 changes with the corner (the sink-to-source ratio ran from 1.00 to 1.17), and the PMOS drew 2.0 to 2.3 uA from the supply. These figures come from the operating point at mid-input of those copies, with the drain currents printed. M15 instead shares the bias of M2 and draws its current from out, which M9 feeds. Its VSD is VSG2 rather than the 0.15 to 0.22 V of M2, so it carries I2 / 7.0 to I2 / 7.4 rather than I2 / 8, and M16 is drawn 5.36 um wide, 7 % wider than a finger of the sinks, to match it. With a 5 um M16 (and RLS of 55 um) the offset rose by 2.9 to 9.0 mV.

The length of RLS sets how far the shift exceeds the old RD drop. That excess lowers vcp against out, which M1 and M2 gain and M1C above x loses, and the drain of M5C falls by the whole shift. Lengths of 45, 50 and 55 um gave M2 at fs_hot +9, +15 and +20 mV, and M5C at the crossing corner sf_cold +20, +14 and +8 mV; 50 um balances the two.

### Role margins

`python -m lofvf.saturation runs/levelshift_sky130.toml --kit sky130 --netlist runs/levelshift_sky130.spice --roles runs/levelshift_sky130_roles.toml` exits 0: no device of the copy is short at any of the nine corners. `runs/levelshift_sky130.toml` is `signoff/fvf_sky130.toml` without its faults, with its schematic path on the copy, and `runs/levelshift_sky130_roles.toml` is `design/sky130/roles.toml` with M15 and M16 added as saturated. Margins in mV, with the committed design's in parentheses (`python -m lofvf.saturation signoff/fvf_sky130.toml --kit sky130`).

| corner | M1 | M1C | M2 | M2C | M5 | M5C | M15 | M16 | least, device |
|---|---|---|---|---|---|---|---|---|---|
| tt | +36 (+27) | +220 (+225) | +39 (+29) | +362 (+302) | +69 (+70) | +329 (+396) | +447 | +494 | +36, M1 |
| tt_low | +31 (+22) | +90 (+95) | +38 (+29) | +362 (+302) | +65 (+66) | +199 (+266) | +446 | +360 | +31, M1 |
| ss_hot | +31 (+22) | +68 (+74) | +37 (+27) | +255 (+186) | +84 (+85) | +197 (+275) | +346 | +393 | +31, M1 |
| ss_cold | +38 (+29) | +88 (+93) | +50 (+40) | +587 (+526) | +45 (+46) | +70 (+139) | +664 | +200 | +38, M1 |
| ff_hot | +16 (+8) | +91 (+93) | +15 (+5) | +83 (+27) | +95 (+96) | +351 (+414) | +172 | +558 | +15, M2 |
| ff_cold | +30 (+22) | +238 (+242) | +33 (+24) | +416 (+364) | +57 (+58) | +352 (+410) | +492 | +494 | +30, M1 |
| sf | +36 (+28) | +139 (+145) | +45 (+36) | +502 (+443) | +69 (+70) | +67 (+134) | +590 | +233 | +36, M1 |
| fs | +23 (+15) | +38 (+42) | +30 (+20) | +216 (+157) | +60 (+61) | +333 (+400) | +297 | +490 | +23, M1 |
| fs_hot | +15 (+8) | +23 (+23) | +15 (-0.2) | +24 (-36) | +87 (+88) | +404 (+470) | +109 | +603 | +15, M1 |

M2C gains 52 to 69 mV at every corner, M1 and M2 gain 7 to 15 mV, M1C loses up to 6 mV and M5C 58 to 78 mV, and M5 moves by 1 mV at most. The least margin of any device rises at every corner, and over the nine it is +15 mV against -36 mV. `python -m lofvf.held` with the same configuration, netlist and roles holds CZ and MR at all nine corners.

At the fifteen crossing corners of `runs/crossings_sky130.toml` (a copy of that file, written under build/, that includes `runs/levelshift_sky130.toml`), the saturation check on the copy finds no device short. The least margin is +14 mV (M5C at sf_cold, +78 mV on the committed design), and +15 mV or more at every other crossing; the committed design's least there is +5 mV (M2 at ff_hot_nom). The benches were not run at the crossings.

### Bench figures

`signoff sim runs/levelshift_sky130.toml BENCH --corner C --schematic` for the dc, ac, slew and startup benches at each corner, with the same benches on the committed schematic netlist in parentheses (`signoff sim signoff/fvf_sky130.toml BENCH --corner C --schematic`). These are schematic figures; those in The sized design of fvf_follower on sky130 are after extraction.

| row | tt | tt_low | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs | fs_hot |
|---|---|---|---|---|---|---|---|---|---|
| gain | 0.9638 (0.9639) | 0.9532 (0.9525) | 0.9537 (0.9530) | 0.9508 (0.9506) | 0.9515 (0.9506) | 0.9589 (0.9589) | 0.9592 (0.9594) | 0.9352 (0.9335) | 0.9294 (0.9254) |
| rout (ohm) | 210 (210) | 210 (211) | 240 (241) | 120 (123) | 298 (298) | 201 (201) | 148 (150) | 278 (280) | 344 (349) |
| bw (MHz) | 27.1 (22.5) | 26.0 (21.4) | 22.8 (19.2) | 35.3 (28.0) | 18.6 (16.1) | 29.5 (24.1) | 29.2 (23.7) | 22.7 (19.2) | 18.6 (15.9) |
| peaking (dB) | 0.65 (1.00) | 0.66 (0.94) | 0.71 (1.14) | 1.90 (1.33) | 0.89 (1.02) | 0.64 (0.76) | 0.72 (1.03) | 0.65 (0.80) | 0.67 (0.79) |
| sr_rise (V/us) | 13.1 (12.1) | 12.3 (11.4) | 11.2 (10.4) | 16.2 (14.6) | 9.5 (9.1) | 13.3 (12.4) | 13.7 (12.7) | 10.4 (9.7) | 8.8 (8.3) |
| sr_fall (V/us) | 24.0 (22.6) | 21.6 (20.3) | 18.1 (16.9) | 29.3 (27.4) | 15.6 (14.8) | 26.7 (25.3) | 25.2 (23.7) | 17.9 (16.8) | 14.2 (13.2) |
| iq (uA) | 70.54 (70.54) | 68.81 (68.81) | 69.97 (69.96) | 66.16 (66.16) | 71.92 (71.92) | 70.01 (70.02) | 68.38 (68.37) | 69.42 (69.43) | 72.22 (72.27) |
| offset (mV) | 0.1 (0.4) | 5.3 (5.6) | 4.7 (5.8) | 10.1 (10.2) | -0.2 (-0.8) | 0.0 (-0.6) | 6.8 (7.7) | 3.8 (3.5) | -1.2 (-4.6) |
| settle (mV) | 0.006 (0.001) | 0.109 (0.106) | 0.204 (0.198) | 0.271 (0.259) | 0.015 (0.014) | 0.004 (0.005) | 0.147 (0.148) | 0.065 (0.062) | 0.054 (0.053) |
| startup (mV) | 0.1 (0.4) | 5.3 (5.6) | 4.7 (5.8) | 9.7 (9.8) | 0.2 (0.8) | 0.0 (0.6) | 6.8 (7.7) | 3.8 (3.5) | 1.2 (4.6) |
| startup_iq (uA) | 70.5 (70.5) | 68.8 (68.8) | 70.0 (70.0) | 63.8 (63.8) | 71.9 (71.9) | 70.0 (70.0) | 68.3 (68.3) | 69.4 (69.4) | 72.2 (72.3) |

Every binding row holds at every corner with the spec's design margin. The least margin is still that of the gain at fs_hot, which now clears the limit with its 2 % design margin by 0.013 of the limit, against 0.008. The bandwidth rises by 16 to 26 % and both slew edges by 5 to 11 %, and rout falls by up to 5 ohm. The offset moves by -1.1 to +0.6 mV, except at fs_hot, where it is -1.2 mV against -4.6 mV because M2C no longer leaves saturation there. The stretch input range moves by 0.1 to 0.9 points down (24.1 to 39.0 % of the supply).

### Loop and settling

RLS and the gate capacitance at g add a pole inside the diode loop of M2. On the benches the settling error does not change (at most 0.27 mV, at ss_cold), and the peaking falls at eight corners and rises at ss_cold from 1.33 to 1.90 dB, inside the 3 dB limit with its 20 % margin (2.4 dB). No bypass capacitor is drawn, because no row needs one. A cap_mim_m3_1 of 10 x 10 um from g to vcp, added to a further copy under build/, gave 1.47 dB at ss_cold and moved the peaking at tt_low and fs_hot by less than 0.01 dB (the ac bench at those three corners).

### Offset and mismatch

The estimate of `python -m lofvf.mismatch signoff/fvf_sky130.toml --kit sky130 --netlist runs/levelshift_sky130.spice --record FILE` (record written under build/) gives M15 a threshold sigma of 3.44 mV (5 x 2 um) and a slope of 0.425 mV/mV at tt_low, so 1.46 mV of offset sigma, and M16 0.78 mV (1.00 mV at 0.785 mV/mV). The pair adds 1.66 mV in quadrature at tt_low, and 1.59 to 1.71 mV at the other yield corners. M2, M5 and M12 now share the replica current with M15 and M16, and their slopes fall by 11 to 14 % (M2 from 3.38 to 2.99 mV/mV at tt_low), so the estimated sigma ends 0.13 to 0.20 mV below the committed design's.

| corner | systematic, copy (mV) | systematic, committed (mV) | sigma, copy (mV) | sigma, committed (mV) | M15 (mV) | M16 (mV) |
|---|---|---|---|---|---|---|
| tt_low | +5.24 | +5.62 | 7.11 | 7.32 | 1.46 | 0.78 |
| ss_hot | +4.85 | +5.86 | 6.76 | 6.94 | 1.42 | 0.72 |
| ff_hot | -0.48 | -0.88 | 7.03 | 7.20 | 1.51 | 0.81 |
| sf | +6.76 | +7.70 | 6.90 | 7.10 | 1.43 | 0.71 |
| fs | +3.75 | +3.44 | 7.32 | 7.52 | 1.48 | 0.86 |
| fs_hot | -1.33 | -4.65 | 6.96 | 7.09 | 1.45 | 0.82 |

With the kit's statistical models, `signoff sim runs/levelshift_sky130.toml mc -j 3 --corner tt_low,ss_hot,ff_hot,sf,fs,fs_hot --schematic --samples 40` passes every sample at every corner, as on the committed design. The sampled offset sigma is 7.66 to 8.12 mV on the copy and 6.33 to 6.65 mV on the committed design. With 300 samples at tt_low and fs_hot it is 7.56 and 7.36 mV on the copy against 7.50 and 7.21 mV, and 300 of 300 samples pass on the copy at both corners, against 299 and 300 on the committed design (one sample at tt_low reached 25.2 mV). The 40-sample sigmas differ by about 20 %, against a spread of about 11 % for a sigma from 40 samples, while the 300-sample runs put the difference at +0.06 and +0.15 mV. They agree with the estimate that the level shift leaves the offset sigma unchanged within a few tenths of a millivolt.

### Cost

The quiescent current does not change by more than 0.05 uA, because the current of M15 comes from out, and M3 carries that much less (28.4 against 29.8 uA at tt_low). M15 and M16 add 39.9 um2 to the summed W L of the transistors and C1 (1873 to 1913 um2), and RLS is 50 um of 0.35 um poly against the 10.7 um of RD.

### Verdict

On the schematic, the level shift closes the miss: M2 and M2C hold at fs_hot with +15 and +24 mV, every role holds at the nine corners with at least +15 mV and at the fifteen crossings with at least +14 mV, and every binding row holds with its design margin at every corner, the least (gain at fs_hot) with more margin than before. It costs M5C 58 to 78 mV of its headroom and raises the peaking at ss_cold by 0.57 dB. Neither the layout, extraction, DRC and LVS, nor the faults, THD, noise and the benches at the crossings were run on it, so it is not yet a design that sign-off could judge.

### What integration would take

- The schematic generator `design/sky130/make_schematic.py` needs M15, M16 and RLS in its device table and the drains of M2C and M5C on vcp, and `lofvf/sizes.py`, which refuses a missing or extra device, needs the new device list.
- In `specs/fvf_follower.toml`, M15 must stay one finger of the pair with its length, which the group format cannot express (a `ratio` is a whole multiple of the group's fingers per device), and M16 needs its own width within the sinks' length, which the sinks' shared finger width cannot express either. RLS takes the rd group and its bounds of 10 to 60 um. `make roles` then gives M15 and M16 their roles.
- `lofvf.hand` sizes RD from the cascode gate drop; it would size RLS from the excess of I15 RLS over the drop that vcp needs against out, and take the headroom of M2C as VSG2C less VDSsat2C.
- The layout places M15 as one more finger in the ABBA array of M1 and M2, keeping its common centroid, M16 in the sink row beside M5 and M12, and RLS in the place of RD, with the role table of `lofvf/layout` and LVS updated.
- The strict expected failures of M2 and M2C at fs_hot in `tests/test_saturation.py` would pass and must go, and the fault `replica_gate_open`, whose patch moves the drain of M2C off g, must be written again for a drain on vcp and shown to fail the offset row.
- The architecture change needs the design review, and `lofvf size` and `signoff run` again on the new schematic.

## The level shift in the committed design

The level shift of attempt 5 is now the committed design's, under the names M15, M16 and RD (the resistor keeps RD's name and terminals, g to vcp). The schematic generator, the sizing spec (groups shift_source, whose length is the pair's, and shift_sink), the hand start and the layout draw it, and `lofvf size` sized it in run size_sky130_started_seed7_150 (`runs/size_sky130.md`), started from the sizes of run size_sky130_seed7_200 with M15, M16 and RD as drawn above (`runs/start_levelshift_sky130.toml`). `make check-saturation KIT=sky130` on the committed schematic exits 0 at all nine corners. At fs_hot M1 keeps +6 mV, M2 +5 mV, M1C +48 mV and M2C +30 mV, and at ff_hot M1 and M2 keep +6 mV and M2C +89 mV; the sizing spends M2's margin down to its design margin and no further. The least margin of M5C is +98 mV (ss_cold), and of M5 +19 mV (ss_cold).

