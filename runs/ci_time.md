# CI time

`.ci/run` on a clean clone of main at commit 92f54c4 (`git clone /work/main`), with an empty HOME (a new empty folder), run twice on this machine of 8 cores and 23 GB: once on all cores, and once held to 2 cores by `taskset -c 0,1`, under which `nproc` gives 2 and `make test` starts 2 test workers (`pytest -n "$(nproc)"`, review finding T5). Each step's wall time is the line that `.ci/run` prints after it; the spec and faults times are those that `signoff run` prints; the total is that of `/usr/bin/time`. The tables under `build/lut` are made by `make lut` with its default of 2 jobs in both runs.

| step | all 8 cores (s) | 2 cores (s) |
|---|---|---|
| tools on PATH | 1 | 0 |
| make venv | 20 | 22 |
| make lut | 51 | 53 |
| make netlist layout KIT=sky130 | 2 | 2 |
| make check-bins KIT=sky130 | 0 | 0 |
| make test | 139 | 326 |
| signoff run signoff/fvf_sky130.toml | 622 | 973 |
| of which the spec check | 173 | 551 |
| of which the faults check | 447 | 422 |
| total wall time | 834 | 1376 |
| CPU time, user and system | 2979 | 2638 |

Both runs ended with SIGNOFF OPEN and exit status 0: DRC, LVS, extraction and the spec check (14 of 14) passed, and the faults check caught 8 of 10, the two misses on `signoff/pending`. The all-cores run had the machine to itself but for an idle session; during the 2-core run the other six cores carried edits and short commands of the same session. Held to 2 cores, the run took 22 min 56 s, under the 30 minutes that leave room for a second kit of the same cost within CI's 60.

The earlier measurement in the issue that asked for this (20 min 33 s on all cores, 43 min 01 s on 2 cores, with the spec check at 456 and 1582 s) was of the level-shift sizing with the former slew and startup benches (`tran 0.5n 9u` and `tran 5n 30u uic`). The benches now take larger steps with a tight truncation tolerance (doc/fvf_follower.md, Bench settings; runs/bench_pairs_sky130.md), and the tests run in parallel.
