# lofvf

lofvf sizes, draws and characterises flipped voltage follower (FVF) cells on the two open kits of this machine, sky130 and ihp-sg13g2. Its reference block is `fvf_follower`, the replica-biased, bulk-driven class-AB FVF follower with a cascode in the feedback path. The package provides one command, `lofvf`, and a Makefile chains its steps.

## Use

| command | what it does |
|---|---|
| `make` | sets up `.venv`, writes the netlist, draws the layout and runs the sign-off, on the default kit sky130 |
| `make test` | runs the tests |
| `make check-saturation` | prints VDS, VDSsat and the saturation margin of every transistor at mid-input at every corner of the configuration, on the schematic netlist, and exits 1 when one falls short |
| `make bench-evaluator` | times the evaluator that `lofvf size` will call (every bench of the configuration per candidate, one loaded libngspice per corner and bench) at tt_low and ss_hot, into `runs/evaluator_<short>.md` |

The follower is drawn on sky130 only so far; `KIT=ihp-sg13g2` is accepted by the Makefile but finds no design yet, and its rows stand on `signoff/pending`. Build output goes under `build/`, which is never committed, and `make clean` removes it.

The sign-off is the machine's `signoff` command, run as `signoff run signoff/fvf_<short>.toml` from the project root. A block counts as signed off only when the last line of that run is `SIGNOFF PASS`. Items not yet met are listed in `signoff/pending`, which CI prints after the run.

## Tools

The flow needs ngspice, xschem, Magic, netgen, KLayout and the machine's `signoff` command on PATH, and Python 3.11 or later. `make` installs the Python dependencies (numpy, scipy, klayout, pytest) into `.venv`.

## Kits

| kit | short name | folder under `$PDK_ROOT` |
|---|---|---|
| sky130 | sky130 | sky130A |
| ihp-sg13g2 | sg13g2 | ihp-sg13g2 |

Every command takes `--kit` with one of the two names and defaults to sky130. Paths and configurations use the short name, as in `design/sg13g2/` and `signoff/fvf_sg13g2.toml`. Any other name is refused with a one-line error.

## Commands

| command | step | state |
|---|---|---|
| `lofvf lut` | gm/ID tables with the bulk axis, into `build/lut/<short>/` (`make lut` builds the ones the follower needs) | built |
| `lofvf size` | sizing | on `signoff/pending` |
| `lofvf bench` | characterisation over corners and mismatch | on `signoff/pending` |
| `lofvf layout` | GDS from the netlist, into `build/gds/<short>/` | built |
| `lofvf signoff` | `signoff run signoff/fvf_<short>.toml`, output and exit status passed through | built |
| `lofvf views` | symbol, LEF, Verilog-A and datasheet | on `signoff/pending` |

`python -m lofvf` runs the same command. A command that is not built yet says so on stderr and exits with status 2. Arguments after `--` on `lofvf signoff` go to `signoff run`, as in `lofvf signoff -- --only drc`.
