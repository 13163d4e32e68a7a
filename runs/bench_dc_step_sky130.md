# The dc bench's sweep step

The dc bench sweeps the input from mid-input outwards in 5 mV steps, and the input range is interpolated between the points. Sweeps of 10 and 20 mV were tried as cheaper settings of the same deck (only the two sweep steps changed), with `signoff sim` on a copy of the configuration that names the candidate deck, on the extracted netlist (parasitics "rc") of the off-edge sizing (run size_sky130_started_seed7_60, commit 99b088d) at tt and ss_cold. The bound taken for the input range is one step of the present sweep, 0.278 % of a 1.8 V supply and 0.312 % of 1.6 V, the tolerance that the bench's own tests (tests/test_benches.py) give the range.

| figure | corner | 5 mV (present) | 10 mV | 20 mV | bound |
|---|---|---|---|---|---|
| offset_mv | tt | 3.36937 | 3.36937 | 3.36937 | 0.05 mV |
| iq_ua | tt | 63.57853 | 63.57853 | 63.57853 | 1 % |
| input_range_pct | tt | 38.89188 | 38.85431 | 38.84413 | 0.278 |
| offset_mv | ss_cold | 13.38954 | 13.38954 | 13.38954 | 0.05 mV |
| iq_ua | ss_cold | 59.22392 | 59.22392 | 59.22392 | 1 % |
| input_range_pct | ss_cold | 30.24439 | 30.21124 | 30.00338 | 0.312 |

On the schematic at all nine corners the input range moved by at most 0.047 points at 10 mV and 0.214 points at 20 mV, and a 1 mV sweep agreed with the present one within 0.014 points. The wall time of `signoff sim` fell from 40.3 and 41.2 s to 23.7 and 27.3 s at 10 mV (tt and ss_cold), with other runs sharing the machine.

The step stays at 5 mV. The bench's own tests are built on the 5 mV grid (`SWEEP_STEP` in tests/test_benches.py): with a 10 mV sweep the case two_steps_across_mid of test_dc_input_range_at_mid_input fails, since a range of 10 mV reads 0, and a grid of 10 or 20 mV in those tests fails 3 or 7 of them and doubles every range tolerance, which would weaken the check. The saving, about 15 s of each of nine dc runs, is left for a rework of those tests.
