# Cost of a sizing candidate, and evaluations to a met design

This record is written by `python -m lofvf.bench_size specs/fvf_follower.toml --kit sky130 --jobs 6 --scipy-evaluations 60 --optuna-evaluations 60 --record runs/size_bench.md` on a machine of 8 cores, with 6 simulations at once. Its one-minute load average was 4.5 at the start and 4.8 at the end. A candidate is the hand start's sizes at every corner of the configuration (tt, tt_low, ss_hot, ss_cold, ff_hot, ff_cold, sf, fs, fs_hot).

## One candidate

| what | seconds |
|---|---|
| loaded evaluator, the first candidate with every load | 26.60 |
| loaded evaluator, a candidate: benches, role checks and mismatch estimate | 8.66 |
| loaded evaluator, the benches alone | 9.61 |
| the role checks and mismatch estimate alone | 1.60 |
| a fresh ngspice process per simulation: the benches | 10.56 |
| loaded evaluator, the mismatch bench at the yield corners | 0.43 |
| a fresh ngspice process per simulation: the mismatch bench | 0.64 |
| solve time of the benches' .control sections, summed | 42.55 |
| that sum over 6 simulations at once, the floor | 7.09 |

A fresh process per simulation costs 1.10 times the loaded evaluator on the benches and 1.49 times it on the mismatch bench; the loaded benches cost 1.36 times the floor. The role checks run their operating points in fresh processes either way.

## Growth

| corners | seconds, loaded benches |
|---|---|
| 1 | 1.94 |
| 3 | 3.61 |
| 9 | 8.77 |

| simulations at once | seconds, loaded benches at every corner |
|---|---|
| 1 | 36.61 |
| 3 | 13.53 |
| 6 | 7.81 |

## Evaluations from the hand start

Both refinements start from the hand start's simulated outcome, which counts as their first evaluation, with seed of the command line; each row gives the evaluation at which the best least binding margin first reached +0.000.

| refinement | evaluations to reach it | evaluations run | best least binding margin | seconds |
|---|---|---|---|---|
| SciPy Nelder-Mead | 47 | 60 | +0.011 | 567 |
| Optuna TPE | not within 60 | 60 | -0.085 | 542 |
