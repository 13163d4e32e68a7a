# Evaluator timing

This record is written by `python -m lofvf.evaluator signoff/fvf_sky130.toml --kit sky130 --corner tt_low --corner ss_hot --candidates 5 --jobs 2 --record runs/evaluator_sky130.md`. It evaluates 5 candidates at tt_low, ss_hot with 2 simulations at once, the first at the schematic's sizes and each next one with every width 2 % wider. Each corner and bench has its own process with one loaded libngspice: with two bench circuits in one ngspice 45, a reset of one frees the stored deck of the other, whose alterparam then says 'No internal deck available' and whose reset loads the first bench's circuit. A load is paid once per process; a candidate pays the alterparam and reset of every size and the bench's .control section. The machine has 8 cores, and ngspice is ngspice-45. Other work shares the machine: its one-minute load average was 11.7 at the start and 11.9 at the end.

| bench | load, once (s) | alterparam and reset (s) | .control section (s) | per candidate (s) |
|---|---|---|---|---|
| dc | 0.793 | 0.189 | 1.553 | 1.744 |
| ac | 1.025 | 0.183 | 0.028 | 0.213 |
| mc | 1.080 | 0.240 | 0.030 | 0.272 |
| slew | 1.079 | 0.200 | 2.382 | 2.584 |
| startup | 0.945 | 0.203 | 0.910 | 1.114 |

At one corner a candidate spends 5.93 s in the benches. Loading each bench's deck again for every candidate, as one process per corner would have to, costs 9.82 s.

Wall time of a candidate at 2 corner(s): first 11.31 s with the loads, then 6.10 s on average. Resident memory of a simulator process: 58 to 58 MB over 10 processes.
