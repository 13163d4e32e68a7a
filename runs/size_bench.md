# Cost of a sizing candidate, and evaluations to a met design

This record is written by `python -m lofvf.bench_size specs/fvf_follower.toml --kit sky130 --jobs 6 --record runs/size_bench.md` on a machine of 8 cores, with 6 simulations at once. Its one-minute load average was 0.8 at the start and 12.0 at the end. A candidate is the hand start's sizes at every corner of the configuration (tt, tt_low, ss_hot, ss_cold, ff_hot, ff_cold, sf, fs, fs_hot).

## One candidate

| what | seconds |
|---|---|
| loaded evaluator, the first candidate with every load | 22.75 |
| loaded evaluator, a candidate: benches, role checks and mismatch estimate | 8.93 |
| loaded evaluator, the benches alone | 7.99 |
| the role checks and mismatch estimate alone | 1.44 |
| a fresh ngspice process per simulation: the benches and the mismatch bench | 11.35 |
| solve time of the benches' .control sections, summed | 37.50 |
| that sum over 6 simulations at once, the floor | 6.25 |

A fresh process per simulation costs 1.42 times the loaded evaluator's benches, which in turn cost 1.28 times the floor. The role checks run their operating points in fresh processes either way.

## Growth

| corners | seconds, loaded benches |
|---|---|
| 1 | 1.89 |
| 3 | 3.64 |
| 9 | 13.75 |

| simulations at once | seconds, loaded benches at every corner |
|---|---|
| 1 | 48.92 |
| 3 | 24.82 |
| 6 | 16.43 |

## Evaluations from the hand start

Both refinements start from the hand start's simulated outcome, which counts as their first evaluation, with seed of the command line; each row gives the evaluation at which the best least binding margin first reached +0.000.

| refinement | evaluations to reach it | evaluations run | best least binding margin | seconds |
|---|---|---|---|---|
| SciPy Nelder-Mead | 48 | 80 | +0.029 | 954 |
| Optuna TPE | not within 100 | 100 | -0.085 | 848 |
