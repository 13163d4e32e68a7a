# lofvf

lofvf sizes, draws and characterises flipped voltage follower (FVF) cells on the two open kits of this machine, sky130 and ihp-sg13g2. Its reference block is `fvf_follower`, the replica-biased, bulk-driven class-AB FVF follower with a cascode in the feedback path. The package provides one command, `lofvf`, and a Makefile chains its steps.

## Use

| command | what it does |
|---|---|
| `make` | sets up `.venv`, writes the netlist, draws the layout and runs the sign-off, on the default kit sky130 |
| `make test` | runs the tests |
| `make schematic` | types `design/<short>/fvf_follower.sch` out from the sizes that `lofvf size` wrote to `design/<short>/sizes.toml` |
| `make roles` | writes `design/<short>/roles.toml`, the role of every transistor for the saturation check, from the groups of `specs/fvf_follower.toml` |
| `make check-bins` | lists the length and finger width of every MOS device of the schematic netlist against the bin edges of its model, read from the kit's model cards, and exits 1 when one lies within 10 nm of an edge (2 when the check cannot run); sky130's models are binned, ihp-sg13g2's PSP models are not |
| `make check-saturation` | prints VDS, VDSsat and the saturation margin of every transistor at mid-input at every corner of the configuration, on the schematic netlist, and exits 1 when one falls short |
| `make check-held` | prints the overdrive of the MOS capacitor CZ and the small-signal resistance of the pseudo-resistor MR at mid-input at every corner, against the limits that `make roles` copies from the spec, and exits 1 when one falls outside |
| `make bench-size` | writes `runs/size_bench.md`: the cost of one sizing candidate through the loaded evaluator and with a fresh ngspice process per simulation, the solve time as the floor, the growth with corners and simulations at once, and the evaluations that the SciPy and the Optuna refinements take from the hand start to meet every binding item; it runs two fewer simulations at once than the machine has cores (`BENCH_SIZE_JOBS`) and takes most of an hour |
| `make bench-evaluator` | times the evaluator that `lofvf size` will call (every bench of the configuration per candidate, one loaded libngspice per corner and bench) at tt_low and ss_hot, into `runs/evaluator_<short>.md` |

The follower is drawn on sky130 only so far. On ihp-sg13g2 it exists as a schematic (`design/sg13g2/`, `make netlist KIT=ihp-sg13g2`), and `signoff run signoff/fvf_sg13g2.toml` holds that schematic to every row through the rows' schematic items, since a block with no layout has no extracted netlist; its rows after extraction stand on `signoff/pending`. doc/fvf_follower_sg13g2.md describes that design. Build output goes under `build/`, which is never committed, and `make clean` removes it.

The sign-off is the machine's `signoff` command, run as `signoff run signoff/fvf_<short>.toml` from the project root. A block counts as signed off only when the last line of that run is `SIGNOFF PASS`. Items not yet met are listed in `signoff/pending`, which CI prints after the run.

## Tools

The flow needs ngspice, xschem, Magic, netgen, KLayout and the machine's `signoff` command on PATH, and Python 3.11 or later. `make` installs the Python dependencies (numpy, scipy, klayout, optuna, pytest, pytest-xdist) into `.venv`. `make test` runs the tests in as many workers as `nproc` gives, which follows an affinity set by `taskset`; `.ci/run` prints the wall time of each of its steps, and runs/ci_time.md gives a whole run on all cores and on two.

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
| `lofvf size` | sizing from `specs/fvf_follower.toml`: hand start, refinement, confirmation with the kit's statistical models, write-back to `design/<short>/sizes.toml` and a run record in `runs/size_<short>.md` | on sky130 the run in `runs/size_sky130.md` meets every binding row and role on the schematic, and its sizes are the committed design's |
| `lofvf bench` | characterisation over corners and mismatch | on `signoff/pending` |
| `lofvf layout` | GDS from the netlist, into `build/gds/<short>/` | built |
| `lofvf signoff` | `signoff run signoff/fvf_<short>.toml`, output and exit status passed through | built |
| `lofvf views` | symbol, LEF, Verilog-A and datasheet | on `signoff/pending` |

`python -m lofvf` runs the same command. A command that is not built yet says so on stderr and exits with status 2. Arguments after `--` on `lofvf signoff` go to `signoff run`, as in `lofvf signoff -- --only drc`.

## Sizing spec

`specs/fvf_follower.toml` holds only the sizing's own choices, for both kits. Rows, limits, corners and bench parameters are read from `signoff/fvf_<short>.toml` and its included limits, so the sizer and `signoff run` judge the same table.

| section | holds |
|---|---|
| `objective` | `iq` (the quiescent current at its worst corner) or `area` (the summed W L of the transistors and C1), lowered once every item holds with its margin; `lofvf size --objective` overrides it for one run |
| `[margins]` | the share of a row's limit that the schematic must clear, from 0 up to 1, for any row of the configuration (settle and startup included) |
| `[group.NAME]` | `role`, `devices`, and for transistors an optional `ratio` (a fixed whole multiple of the group's fingers per device) and `shared` (false gives each device its own variables) |
| `[<short>.NAME]` | the group's `model` (one, or one per device), and its bounds: `finger_width`, `fingers` per unit and `length` for transistors (or, as `length = "pair"`, the name of a shared group whose length variable the group takes, as M15 takes the pair's), `length` for resistors, `side` for the MIM capacitor; a MOS capacitor also needs `overdrive` (the least \|VGS\| - \|VTH\| in V that holds it in inversion) and a pseudo-resistor `resistance` (its window of 1/gds, [least, most] in ohm), and no other role takes them |

The roles are `signal`, `bias`, `cascode`, `mos_capacitor`, `pseudo_resistor`, `resistor` and `capacitor`. The layout fixes how many units each device is drawn in (two for M1 and M2 in ABBA, two for every device of the crossed cascode and sink rows, one otherwise), so a device gets that count times its ratio times the group's fingers per unit. The replica's level shift counts one unit for each of its two devices: M15 stands whole at the centre of the pair row, between the inner halves of M2, and M16 is drawn past the end dummy of the lower sink row, or split over both sink rows beside M12 when its finger count is even. A group may state `units`, which must then equal the layout's count, and a group that bounds `nf` instead is refused. Devices sized from the tables keep the finger width that the tables were taken at, 5.5 um. On a binned kit (sky130) a size on the edge of a model bin falls in either bin by how its number is written, so every length bound and finger width must lie at least 10 nm from the edges that the kit's model cards give, and the sizer's grid steps over the edges inside the bounds (`lofvf.kit.bins`, doc/design_review.rst row B1).

`python -m lofvf.spec.sizing_spec specs/fvf_follower.toml --kit K` and `lofvf size specs/fvf_follower.toml --kit K --vdd V --vdd-low VL` check the spec (the second also holds the two supplies to those of the configuration's corners) and end with a one-line error at the first problem: a garbled file, an unknown section, group, role, model or device, a device of the schematic netlist in no group, a bound outside the kit's range or off its step, a length bound or finger width on a model bin edge, a finger count that the layout cannot draw, a margin on a row that the configuration lacks, or a missing table (which names `make lut`). On ihp-sg13g2 the bounds are checked against the kit and its tables, and the check then stops at the missing schematic netlist, because no design exists there yet.

## Hand start

`python -m lofvf.sizing.hand signoff/fvf_sky130.toml --kit sky130 --jobs 2 --record runs/hand_start_sky130.md` runs the first stage of `lofvf size`. `lofvf.sizing.hand.start(spec, tables, configuration)` gives one value of every spec variable, inside its bounds and on its step, and the hand figures of the gain, rout, bw, peaking, sr_rise, sr_fall, iq and offset rows with their working. It takes the sinks' currents from ibias, each group's length from the gain row's gds terms or from an intrinsic gain of 30, gm/ID from the headroom each device has at ff_hot and ss_cold, the pair and sink areas from the 10.7 mV offset sigma, and RZ and CZ from the loop's crossover with Cx from the sized cascodes; above MR's corner vpa follows x through C1, so the loop's output transconductance is gm3 + gm9 C1 / (C1 + cgg9). The replica's level shift takes M2C as drawn (a finger count that the spec caps runs denser, at a higher VSG), RD from the VSD that M2 needs at the worse of ff_hot and fs_hot, and I15 from M15's fingers of M2 at VSD = VSG2. The pull-up comes from the class-A floor I9 = I1 + I2 + I15 + CL SR, at the larger of the slew row with its margin and the row over 0.78 (what extraction took), wherever the iq row leaves the current; otherwise I9 is capped there, and the class-AB peak decides: x falls by M3's overdrive within M6's headroom, C1 / (C1 + cgg9) of the fall raises VSG9, and (I9,peak - I1 - I2 - I15) / CL is the row's hand figure. A load is refused, with the equation and its numbers, only when even M6's whole headroom on M9's gate leaves the peak under the row. A short ngspice probe gives each model's VGS shift and VDSsat ratio at ff_hot, ss_cold and fs_hot against its table, and the capacitances and resistance of the passives. On ihp-sg13g2 the spec's devices select the kit's own topology (R4 under M6, whose gate comes from the copy M17, M17C, M8 and R8 of the replica current): the hot corner is ss_hot, the replica's cascode M2C, RD and the sink's node n5 are chosen together at the currents that the short sinks carry at their drain voltage, M3 lies between M6's floor I1 R4 + VDSsat6 and M1C's ceiling, R4 comes from the rout row, and the offset budget counts M1 against M17 and M6 against M8, since M2 and the sinks drop out when I1 follows I2. `python -m lofvf.sizing.hand signoff/fvf_sg13g2.toml --kit ihp-sg13g2 --jobs 2 --record runs/hand_start_sg13g2.md` writes its record. The command then simulates the start at every corner of the configuration, runs the saturation check on it, and prints the hand figures beside the simulated ones. A missing table names `make lut`, and a garbled spec or configuration ends with a one-line error.

## Refinement and confirmation

`lofvf size specs/fvf_follower.toml --kit sky130 --vdd 1.8 --vdd-low 1.6 --seed S --evaluations N --jobs J` runs four stages and prints its progress on stderr: the stage, the evaluation count of the total, and the best worst margin so far with its row and corner.

1. The hand start of `lofvf.sizing.hand`, above, or with `--start FILE` the sizes of a file in the form that `lofvf size` writes (any `written_by`, and a `run`), which must give every device of the spec a value of its variables within their bounds.
2. The refinement. Every candidate runs every bench of the configuration at every corner through `lofvf.simulate.evaluator` (one loaded libngspice per corner and bench, sizes changed by `alterparam` and `reset`), the role checks at mid-input at every corner (`lofvf.checks.saturation` and `lofvf.checks.held`), and the mismatch estimate of `lofvf.checks.mismatch` at every corner that a yield row names. Each row is judged with its design margin from the spec. The items are binding or stretch: the rows at every corner, the role checks at the lock's corners and the yield rows that are not marked stretch are binding; the role checks at a corner that only the configuration adds (fs_hot) and a yield row marked stretch are stretch items (yield_fs_hot binds since a sizing met it). The cost ranks the least binding margin first, then the summed shortfall of the stretch items, then the objective, so no stretch item and no microampere is bought with a binding shortfall. With `--stretch print` the stretch items are still judged and printed in the record, but they leave the cost alone, so the objective acts as soon as every binding item holds; a run that ranks them never reaches its objective while one of them cannot be met. SciPy's Nelder-Mead starts from a simplex that moves one variable per vertex by a tenth of its range (at least two of its steps) with a sign drawn from `--seed`, and may spend three quarters of `--evaluations`; single steps of one variable (one finger, or 5 % of a length's range) from the best candidate spend the rest. `--evaluations` caps the simulated candidates, never a time; a candidate seen before is not simulated again. A candidate whose simulation fails counts with the worst margin.
3. The confirmation. The best candidate runs the mc bench with the kit's statistical models, 40 samples per yield corner, each sample a fresh load with the seed that `signoff run` gives it, and its passes are printed beside the estimate.
4. The write-back to `design/<short>/sizes.toml`, only when every binding item holds with its margin and every binding yield row is confirmed. Otherwise the command exits 1 and writes nothing under `design/`. The run record `runs/size_<short>.md` (or `--record`) lists the stage times, the hand figures beside the simulated ones, each row's worst corner and margin for the sized design and the schematic's own sizes, the stretch items, iq and summed device area of both, and the estimated and confirmed yield.

## The Optuna option

`lofvf size ... --optimizer optuna [--workers N] [--storage FILE]` replaces the SciPy refinement with an Optuna TPE study over the same candidates, items and cost, with the hand start as its first, finished trial. The study stops at `--evaluations` finished trials, counted under a lock beside the storage before every new trial, never by `n_trials` or time. One worker keeps the study in a SQLite file, several in Optuna's journal file (SQLite refuses concurrent writers); by default the file is `study.db` or `study.journal` in the run folder. Each worker is a process with its own simulators in its own folder (`worker<N>` under the run folder), running `--jobs` simulations at once. Workers on other machines may share one journal file with its lock on a shared path, which is Optuna's own distributed mode.

The journal has no heartbeat, so every trial records its host and process id, and every worker's start marks the RUNNING trials of dead processes on its host as failed and enqueues their sizes again. Each worker's sampler is seeded from `--seed`, its index and the finished count at its start, and the run record lists all three, so two workers never propose the same first trials. A study that was interrupted is resumed by the same command; the resumed run is not bit-identical to an uninterrupted one, and its record says so. A storage file that is garbled, of the wrong kind for the worker count, foreign (another study, or a study of another kit, spec, seed, cap or set of variables) ends the command with a one-line error before anything runs.

## Sizes file

`lofvf size` writes its result to `design/<short>/sizes.toml` through `lofvf/spec/sizes.py`. The file says `written_by = "lofvf size"`, names its `run`, and has one table per device: `W`, `L` and `nf` of a transistor, `L` of a resistor, `W` and `L` of the MIM capacitor, all in um. A file that is garbled, not written by `lofvf size`, without a run, or with a device or size missing or extra, is refused. `python design/<short>/make_schematic.py --sizes FILE OUTPUT` types out the schematic with those sizes (both kits' scripts share the drawing code of `lofvf/schematic.py`), and `make schematic` does so with `design/<short>/sizes.toml` into the committed `fvf_follower.sch`. Without `--sizes` the script uses its own device table, which was sized by hand and gives the first cut, kept for comparison (`tests/cases/fvf_follower_sky130_first_cut.spice` is its netlist).

## Package layout

The package is grouped by the step of the flow that each module serves. Every module that runs on its own is called as `python -m lofvf.FOLDER.MODULE`, and the Makefile's targets name them.

```
lofvf/
  cli.py, __main__.py   the lofvf command and its subcommands
  kit/
    kits.py             the two kits and their short names
    ngspice.py          model libraries, corner headers with the kit's mismatch off or on, batch runs, raw files,
                        and the kit devices of a cell in a netlist
    config.py           the sign-off configuration with its included limits, its corners and spice options
    bins.py             the model bin edges of the kit's MOS models, and make check-bins
    models.py           the kit's mismatch expressions and matching constants, read from its model files
  tables/
    lut.py              gm/ID tables with the bulk axis (lofvf lut) and their reader
    equations.py        the hand equations of the FVF and the body-effect fits
  spec/
    sizing_spec.py      the sizing spec, its variables and the roles file (make roles)
    cross_checks.py     the spec against the kit's models, bins and tables, the schematic and the layout
    sizes.py            the sizes file that lofvf size writes
    margins.py          the configuration's rows and a candidate's margin on each
  sizing/
    hand.py             the hand start and its steps, and the command that simulates it
    designer.py         the designer that sizes a device from the tables, and the start's figures
    loop.py             the start's compensation, common gate and rising edge
    probe.py            the start's ngspice probe of the kit against its tables
    refine.py           the candidate problem, the SciPy refinement and the role constraints
    study.py            the Optuna study
    run.py              lofvf size, from the hand start to the write-back
    record.py           the run records of lofvf size and of the hand start
  checks/
    saturation.py       saturation margins at mid-input (make check-saturation)
    held.py             the MOS capacitor's overdrive and the pseudo-resistor's window (make check-held)
    mismatch.py         the offset's sensitivities, the mismatch estimate and its yield
    samples.py          the sign-off's mc samples kept and read, and a lone device through the kit's mismatch
    confirm.py          the confirmation with the kit's statistical models
  simulate/
    libngspice.py       the ctypes binding of libngspice and its worker process
    evaluator.py        every bench at every corner for one sizing, one loaded libngspice per corner and bench
  timing/
    bench_size.py       make bench-size
    bench_evaluator.py  make bench-evaluator
    bench_lut.py        make bench-lut
  schematic.py          the xschem view of the follower from a kit's device table, for design/<short>/make_schematic.py
  layout/
    sky130.py           the follower's rows, placement, routing and guard ring (lofvf layout)
    sky130_cells.py     the device cells that magic draws, and the tiles that place and wire them
    netlist.py          the netlist reader of the layout
```
