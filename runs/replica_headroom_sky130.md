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

`lofvf size` with the role margins at fs_hot as stretch items ranks their summed shortfall right after the binding items, so every candidate that meets the binding items is also pushed towards them. Its best figure is in `runs/size_sky130.md`, under Stretch items.

## What would mend it

Each of these changes the schematic and the layout, which this issue leaves alone:

- a level shift that closes the replica above the cascode's drain, so that VSD2 + VSD2C is no longer capped at VSG2 (the fix that the fresh review of the sizing amendment proposed, finding A1 of doc/design_review.rst);
- M3 as a low-threshold device, which lowers x and gives M1 and M1C room for a denser pair;
- a higher mid-input level at the low supply, which is the lock's and does not change.
