# Model bin edge on sky130

The deck runs/bin_edge_sky130.sp holds seven nfet_01v8_lvt instances of 32 fingers: three at M6's former sizes (L = 0.5 um, W = 160 um, so 5 um per finger), two with the length moved to 0.52 um, and two at M6's present sizes (L = 0.52 um, W = 176 um), which are off both edges. Each has its own drain source at 0.6 V, with the gate at 0.6 V and source and bulk at ground. The models are loaded as in the sign-off's deck of the dc bench at ss_cold (ss, res high, cap high, -40 C). In these models the length bins meet at 0.5 um and the width bins, taken per finger with `ngbehavior=hsa`, meet at 5 um. Each size is written either as a number or through a `.param`, and the operating point prints every drain current, and the model card, threshold and VDSsat of every device.

The run folder was prepared as lofvf/ngspice.py prepares its own, so its `.spiceinit` sets `num_threads=1`, `ng_nomodcheck`, `norefvalue`, `numdgt=10` and `ngbehavior=hsa`. From /work/main with ngspice-45:

```
python -c "from lofvf.ngspice import prepare; prepare('/tmp/bin_edge_sky130', 'sky130')"
cp runs/bin_edge_sky130.sp /tmp/bin_edge_sky130/
cd /tmp/bin_edge_sky130 && OMP_NUM_THREADS=1 ngspice -b bin_edge_sky130.sp > ngspice.log 2>&1
```

ngspice exited with status 0. The currents are the deck's `print` of the drain currents. The card, threshold and VDSsat are from its `show`. A card's ranges are its lmin to lmax and its wmin to wmax per finger in `continuous/models_fet.spice`.

| instance | L (um) | W (um) | nf | written as .param | model card | card L (um) | card W per finger (um) | ID (uA) | VTH (mV) | VDSsat (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| xm6a | 0.5 | 160 | 32 | none | nlowvt_model.13 | 0.5 to 1 | 5 to 7 | 142.4706 | 599.403 | 55.52 |
| xm6b | 0.5 | 160 | 32 | L | nlowvt_model.22 | 0.25 to 0.5 | 3 to 5 | 139.9681 | 600.076 | 55.38 |
| xm6c | 0.5 | 160 | 32 | W | nlowvt_model.22 | 0.25 to 0.5 | 3 to 5 | 139.9681 | 600.076 | 55.38 |
| xm6d | 0.52 | 160 | 32 | none | nlowvt_model.13 | 0.5 to 1 | 5 to 7 | 145.5856 | 596.681 | 56.36 |
| xm6e | 0.52 | 160 | 32 | L | nlowvt_model.21 | 0.5 to 1 | 3 to 5 | 145.8877 | 596.590 | 56.38 |
| xm6f | 0.52 | 176 | 32 | none | nlowvt_model.13 | 0.5 to 1 | 5 to 7 | 166.2043 | 595.802 | 56.74 |
| xm6g | 0.52 | 176 | 32 | L | nlowvt_model.13 | 0.5 to 1 | 5 to 7 | 166.2043 | 595.802 | 56.74 |

On both edges the literal sizes take the card above the edges and either `.param` form takes the card below both, and the drain current falls by 1.76 % (142.47 to 139.97 uA). With the length at 0.52 um and the fingers still at 5 um, the `.param` form again takes the card below the width edge and the currents differ by 0.21 %, while off both edges (0.52 um, 5.5 um per finger) both forms take the same card and print the same current to every digit. Note that with only L written as a `.param`, the width bin moved as well.
