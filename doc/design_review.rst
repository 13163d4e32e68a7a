Design review
=============

The table holds the findings of the design reviews against the follower's architecture, each with the case that fails, its severity, the fix or the reason for none, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - A diode-connected replica has VSD2 = VSG2, from 0.24 V at ff_hot to 0.70 V at ss_cold on sky130, while VSD1 stays near 0.5 V, which gave -33 and +19 mV of offset.
     - high
     - M1C and M2C on one gate vcp, with g taken at the drain of M2C. vcp is g less the drop of RD, so VSD1 and VSD2 follow each other. At ff_hot M2C leaves saturation by 12 mV (doc/fvf_follower.md, Operating points), which leaves -8 mV of systematic offset.
     - dc bench at all eight corners in ``signoff/fvf_sky130.toml`` (offset row); the crossing runs are not made yet (``lofvf:crossings:sky130``).
   * - R2
     - M6 as a cascode over a high-impedance sink gives Rx no larger than ro1, so shorting M6 moves rout from 190 to 240 ohm and hides the fault.
     - high
     - M6 is a common-gate stage over the diode M4. The hand calculation gives 9.6 kohm with M6 shorted at tt_low, and a second simulation 7.0 to 8.9 kohm at all eight corners.
     - doc/fvf_follower.md (Hand calculations), and the cascode_short fault entry in ``signoff/fvf_sky130.toml``, held to the rout row.
   * - R3
     - Rx has a narrow window between rout at ss_hot and peaking at ff_cold, ff_hot and fs (165 to 330 kohm with 85 fF on sky130).
     - high
     - The lead-lag RZ, CZ at x moves the window from Rx to RZ: Rx (about 0.8 Mohm) sets the loop gain at 100 kHz and RZ (33 kohm) the crossover. Schematic figures: rout at most 262 ohm (ff_hot), peaking at most 1.8 dB (ss_hot).
     - ac bench rows rout and peaking at all eight corners. The loop-gain probe is not written yet (``lofvf:bench:loop_sky130``).
   * - R4
     - The replica sink's conductance enters the gain, (gds1 + gds5 gm1/gm2)/gmb1, which cost 14 % on ihp-sg13g2 with an uncascoded sink.
     - high
     - M5 is cascoded by M5C on its own low bias vbn, and VSD1 is bootstrapped by vcp, so the remaining term is M12's conductance through RD (gain 0.983 by hand, 0.957 to 0.973 simulated).
     - ac bench gain row at all eight corners, mc bench (gain inside every sample).
   * - R5
     - On ihp-sg13g2 the node that drives M3 sits below a cascoded sink's headroom at ff_hot.
     - high
     - On ihp-sg13g2 the diode M4 gives way to the resistor R4 under M6, so x needs I1 R4 + VDSsat6 + 50 mV (0.21 to 0.28 V) in place of VGS4 + VDSsat6 + 50 mV (0.39 to 0.54 V), and x = VGS3 (0.29 V at ff_hot) holds M6 with no level shift; M6's gate comes from the diode M8 over R8 carrying the copy M17 of the replica current. On the committed ihp-sg13g2 schematic every transistor is saturated at all eight corners, the least margin +4.6 mV (M2C at ff_hot), M6 +24.9 mV at ff_hot. On sky130 the VDS and VDSsat table at ff_hot and ss_cold shows every device saturated but M2C at ff_hot.
     - ``python -m lofvf.checks.saturation signoff/fvf_sg13g2.toml --kit ihp-sg13g2`` (doc/fvf_follower_sg13g2.md, Operating points, and runs/topology_sg13g2.md for the hand calculation); doc/fvf_follower.md (Operating points) for sky130.
   * - R6
     - With 3 mV of pair mismatch and gm/gmb of 5 the offset sigma is 15 mV and 36 passes in 40 come with probability 0.67.
     - high
     - Sinks at L = 4 um. The sinks count as much as the pair (offset per threshold shift 2.2 to 3.8 mV/mV), and the schematic gives 4.7 to 5.0 mV of sigma at the yield corners with 40 samples (5.55 mV at tt_low with 300, 5.32 mV after extraction), 40 passes in 40.
     - mc bench, yield row with 40 samples at tt_low, ss_hot, ff_hot, sf and fs.
   * - R7
     - Quartering M1 raises the offset but lowers rout, and a schematic-only patch leaves the old M1 in the layout.
     - medium
     - One fault entry held to spec:yield, with a build that remakes netlist and layout. On this design the quartered M1 raises rout instead (2.6 to 4.5 kohm after extraction), because M1 must then carry the sink current at four times the replica's density and the loop no longer holds; the offset reaches +407 to +472 mV.
     - The input_quarter_w fault entry in ``signoff/fvf_sky130.toml``, held to the yield row.
   * - R8
     - ``--kit ihp-sg13g2`` would name files that do not exist, and process names in ``--corners`` are not locked corner names.
     - medium
     - One kit table in lofvf/kit/kits.py maps both kits to the short names used in every path.
     - tests/test_kits.py and tests/test_cli.py (nokit, and ``lofvf signoff --kit ihp-sg13g2`` against a stub signoff). The corner expansion of ``lofvf bench`` is not built yet (``lofvf:bench:command``).
   * - R9
     - A fit at VBS = 0 cannot separate gamma from 2phiF, and a gm and gmb swap hides at small VBS. In the first cut, gamma and 2phiF came from the model's threshold, which on sky130 moves 84 and 105 mV at VBS = -0.3 and +0.3 V while the gate voltage at the test current moves only 60 and 70 mV, so gmb was predicted 31 and 76 % high, and the square law's VDSsat, which has no bulk-charge term, 22 and 17 % high.
     - medium
     - gamma and 2phiF are fitted to the gate voltage that carries the test current over the VBS axis of the tables, with the test points left out, because gmb/gm is minus that slope at constant current. VDSsat is the square-law overdrive divided by the body factor n = 1 + gamma / (2 sqrt(2phiF - VBS)). beta comes from the current at VBS = 0, and no fit calls a gm or gmb function. Every case now agrees within 12.3 % on sky130 and within 14.0 % on ihp-sg13g2, whose VDSsat sits 14 % low at both points because PSP adds about a thermal voltage to the overdrive over n. The form of VDSsat is the one the repair asked for, but four other forms (the model's threshold in n, the square law with n throughout, overdrive over n plus UT, overdrive plus 2 UT over n) were also worked out at the test points from the tables before it was kept, so the test points did inform that choice. Each of the four failed one kit.
     - tests/test_op_agreement.py, which prints the swapped module's error at both points on both kits (gm -72 to -82 %, gmb +340 to +566 %), tests/test_equations.py, and the gm_gmb_swapped fault entry in ``signoff/fvf_sky130.toml``.
   * - R10
     - Sizing at low supply and 27 C missed the hot, cold and nominal-supply corners that bind.
     - medium
     - ``lofvf size`` reads every corner of ``signoff/fvf_sky130.toml``, the eight locked ones and the own corner fs_hot, and judges every row at each of them, with the role checks binding at the lock's corners and stretch at fs_hot (A1), and the mismatch estimate and confirmation at every corner that a yield row names.
     - tests/test_config.py (the configuration's corners begin with the locked ones), tests/test_size.py (a short sizing whose record lists every yield corner), tests/test_confirm.py.
   * - R11
     - An interrupted Optuna study neither resumes nor reproduces: the killed trial stays RUNNING for good, a sampler with the same seed draws the same start-up trials again, and ``n_trials`` adds N more trials.
     - medium
     - ``lofvf size --optimizer optuna`` (``lofvf/sizing/study.py``) counts finished trials under a lock beside the storage before every new trial, so a resumed study ends at exactly the cap; every start marks the RUNNING trials of dead processes on its host as failed and enqueues their sizes again; the sampler is seeded from the seed, the worker's index and the finished count; and the run record says that a resumed run is not bit-identical. Optuna's heartbeat is not used, because the journal storage of several workers has none; one mechanism serves both storages.
     - tests/test_study.py (test_one_worker_killed_mid_trial_resumes_to_the_cap, on SQLite), tests/test_size.py (test_short_study_of_two_workers_records_both).
   * - C1
     - With M5 mirrored from M4, the replica closes a loop of gain about 1 through M1 and M4, so the node that drives M3 sees Rx/(1 - T), and zero current in M1, M2, M4 and M5 is also a solution.
     - high
     - M5 and M12 are mirrored from the reference diode M7, and M6's gate comes from the reference stack M8, M7 that carries ibias, so no loop closes through the replica. A start-up bench ramps the supply from zero with every node at zero.
     - startup bench and its own row ``startup`` (at most 25 mV after the ramp) in ``signoff/fvf_sky130.toml``; schematic: 2.0 to 10.6 mV at all eight corners.
   * - C2
     - A follower that oscillates passes the peaking row (AC sees the mirror image of a right-half-plane pair) and the slew rows (an oscillation also crosses 20 and 80 %).
     - high
     - The slew bench holds the input for 4 us after each edge and prints settle_mv, the largest distance of the output from its DC level over the last microsecond; its own row ``settle`` allows 5 mV.
     - slew bench, row ``settle`` in ``signoff/fvf_sky130.toml``; tests/test_benches.py runs the bench on a ringing stand-in.
   * - C3
     - Three schematic faults of a random draw meet every binding row: M14 with its gate on vss, M14 at 0.42 um and M5C at twice its length. M14 off puts vbn at the supply and M5C in its linear region, so the cascode of the replica sink that the gain budget counts on is gone, and it costs only 1.5 to 1.9 % of gain.
     - high
     - A saturation check at mid-input (``lofvf/checks/saturation.py``, roles in ``design/sky130/roles.toml``) holds every signal and bias transistor to VDS at least VDSsat, and the cascodes M1C, M2C, M5C and M6 to 50 mV more, at every corner of the configuration on the schematic. CZ and MR are left out with their reasons. It fails both M14 faults. M5C at twice its length leaves every function in place, so no check catches it. The clean schematic misses at ff_hot, where M2 is 7 mV and M2C 40 mV short.
     - tests/test_saturation.py (the ff_hot cases of M2 and M2C as strict expected failures), the fault entries m14_gate_tied and m14_quarter_w in ``signoff/fvf_sky130.toml``, and doc/fvf_follower.md (Schematic faults that meet every row). m5c_double_l stands as ``fvf_sky130:faults:m5c_double_l``, and the ff_hot misses under ``lofvf:size:sky130``.
   * - C4
     - ngspice 45 falls back on a transient from zero when an operating point fails and reports the result as converged with exit status 0. An undriven output gave iq_ua = 10 beside offset_mv = -1260, and a floating inner node gave a perfect follower (input range 100 %, pass = 1).
     - high
     - The dc, ac, mc and slew decks switch the fallback off (``optran 1 1 1 0 1u 0``), check ``sim_status`` after every analysis and print no figure, only a line that names the failed analysis, when one fails. startup.sp starts from ``tran uic`` and has no operating point.
     - tests/test_benches.py (test_failed_operating_point and test_failed_later_analysis on the stand-ins undriven, floating_node and no_solution).
   * - C5
     - input_range_pct counted grid points of deriv(), which smears a kink over its neighbours, so it read up to three 5 mV steps low, and a shift of one point where the two half-sweeps join passed the tests.
     - medium
     - The two half-sweeps are joined into one ascending transfer with mid-input once. Each segment gets its forward-difference slope, a slope crossing of 0.9 is placed by the kink or the linear slope change that agrees with the segments beyond it, and the 25 mV error crossing is interpolated. The tolerance of the tests is one step, and a tenth of a step where the range ends or starts at mid-input. On the schematic the figure rose by 0.3 to 1.2 steps at the eight corners.
     - tests/test_benches.py (test_dc_input_range, with ends between and on grid points above and below mid-input).
   * - C6
     - The sign-off extracted wiring capacitance only, so the figures after extraction left out wire and poly resistance.
     - medium
     - ``parasitics = "rc"`` for the follower. Magic extracts 10707 resistors beside 954 fF of wiring and fails on no device. The slew and start-up transients take several minutes a corner on that netlist.
     - ``signoff run signoff/fvf_sky130.toml`` in CI, and doc/fvf_follower.md (Figures after extraction).
   * - C7
     - A start-up error under 0.5 mV, which three of the schematic fault runs printed, is refused by the sign-off as a figure that seems to lack its unit's prefix, so the startup row reads as not measured and fails.
     - low
     - The startup bench lists startup_mv under as_printed, as the slew bench does settle_mv, because the figure is printed in mV as it stands.
     - ``signoff/fvf_sky130.toml`` (startup bench).
   * - C8
     - The plan warns that every reset redraws the kit's mismatch unless the seed is set first. In ngspice 45 that holds only for a deck without ``.option seed``. With ``.option seed=1`` in the deck, as the sign-off writes each sample, every reset seeds the draw with 1 again: the schematic mc deck at fs_hot gave an offset of -19.71 mV, the same deck with ``setseed 15``, ``option seed=15`` or ``set rndseed=15`` before a reset (once with an ``alterparam`` as well) gave -19.71 mV again, and a fresh load with ``.option seed=15`` gave sample 15's -28.23 mV, as the sign-off's own sample 15 does.
     - medium
     - The sizer's confirmation loads each sample afresh with its own ``.option seed``, as the sign-off does. The lone-device runs of ``lofvf/checks/samples.py`` leave ``.option seed`` out and call ``setseed`` before each reset.
     - tests/test_seed.py (a reset after a new seed repeats the loaded sample of a deck with ``.option seed``), tests/test_confirm.py (the confirmation's 40 samples at fs_hot equal the sign-off's).
   * - S1
     - A saturation constraint on every device can never be met by MR, which carries no DC current, or by CZ, whose VDS is zero, and M2C needs far more width at ff_hot.
     - high
     - Each transistor has a role, and the saturation check holds only signal, bias and cascode transistors. On the first cut it finds M2 (7 mV) and M2C (40 mV) short at ff_hot and nothing else at the eight locked corners, where the finding expected M2C alone. A wider M2C does not mend it on this design: its VDS is its VSG less the drop of RD, so doubling M2C lowers its VDS at ff_hot from 156 to 79 mV, while a shorter RD (20 um for 33 um) raises it. The sizer's role constraint (``lofvf.sizing.Saturation``) takes the margin of each device over the VDS that its role needs, and ``lofvf.checks.held`` holds CZ to an overdrive of at least 0.1 V and MR to a 1/gds of 0.5 to 20 Mohm at every corner (A6, A7).
     - tests/test_saturation.py (test_first_cut_falls_short_only_at_ff_hot, on tests/cases/fvf_follower_sky130_first_cut.spice), tests/test_sizing.py (test_saturation_margins_of_a_candidate, test_role_margins_at_a_stretch_corner_are_stretch_items), tests/test_held.py.
   * - S2
     - fs at 1.6 V and 125 C had a nominal offset of -21.4 mV and 33 of 40 passing mismatch samples, and neither the sizing nor ``signoff run`` sampled it.
     - high
     - fs_hot is a corner of ``signoff/fvf_sky130.toml``, so every row holds there after extraction, with its own yield row yield_fs_hot of 40 samples. The locked pending list takes no row of a new name, so yield_fs_hot is a stretch row until a sizing meets it, and its miss stands under ``lofvf:crossings:sky130``. After extraction with wire resistance it gives 32 of 40 (0.80), and 30 of 40 on the schematic. The cause is the replica headroom: at fs_hot M2C has 102 mV across it against a VDSsat of 168 mV. The level shift mends it at its cause (A1), and on the committed sizing yield_fs_hot passes 40 of 40 after extraction.
     - ``signoff run signoff/fvf_sky130.toml`` (the row is measured and printed), tests/test_saturation.py (M2 and M2C at fs_hot, now held), tests/test_confirm.py, and the confirmation of ``lofvf size`` at fs_hot beside the five locked yield corners (runs/size_sky130.md).
   * - S3
     - settle and startup are rows of ``signoff/fvf_sky130.toml`` and not of the locked limits, so a sizer that reads only the locked file refuses a margin on them and never runs their transients.
     - high
     - The sizing spec ``specs/fvf_follower.toml`` holds no row. ``lofvf/spec/sizing_spec.py`` reads the rows from the project's configuration with its included limits, so a margin may stand on any of them, settle and startup included. The evaluator of ``lofvf size`` runs every bench of the configuration for every candidate, the settle and start-up transients included. No patched copy was found whose start-up row fails while its operating point holds: with MR off, the supply current 30 us after the ramp stood at 82.5 to 146 uA against about 60 uA, but the output followed the input within 10 mV, so the startup row passed. An own row, startup_iq, now holds that current to the iq row's 80 uA, and MR's resistance window refuses the copy as well.
     - tests/test_spec.py (test_startup_margin_is_accepted, and the margin_unknown_row case refused), tests/test_size.py (test_copy_with_mr_off_is_not_written_back, on tests/faults/mr_off.patch: startup_iq and the window fail, the startup row holds).
   * - S4
     - A pair of 15 fingers is split 8 and 7 in ABBA, which moves each device's centroid, and LVS compares only the total size.
     - medium
     - A transistor group is bounded in fingers per unit, and the layout gives the unit count (two for M1 and M2, and for every device of the crossed cascode and sink rows). The spec refuses bounds on nf and a unit count other than the layout's, and ``lofvf layout`` refuses an odd count on the pair or a crossed row in one line. The drawn cascode rows lose their centroid where the lower row widens its tiles for stub lanes, which the resized layout test case shows.
     - tests/test_spec.py (the pair_nf and pair_one_unit cases, and an even count at every bound), tests/test_layout.py (odd counts of M1, M2 and M5, the command's one-line refusal, and test_units_share_their_centroid per group on the first cut, a resized case and the committed sizes of ``lofvf size``: the pair and the sinks share their centroid on all three, and the crossed cascode row of the resized case and of the tool's sizes are strict expected failures standing under ``lofvf:size:sky130``).
   * - S5
     - Optuna's journal storage has no heartbeat, so a worker killed mid-trial leaves its trial RUNNING for good, and two workers started together see zero finished trials, seed their samplers alike and propose the same start-up trials.
     - medium
     - Every trial records its host and process id; every worker's start marks the RUNNING trials of dead processes on its own host as failed and enqueues their sizes again; each worker's sampler is seeded from the seed, its index and the finished count at its start. Workers are set by ``--workers`` (``--jobs`` stays the simulations at once per worker). A dead worker on another host is not detected; its trial stays RUNNING until the study is resumed on that host, and the command then says that the count falls short.
     - tests/test_study.py (test_two_workers_one_killed_mid_trial_then_resumed: one worker killed by its process id while simulating, the other finishing, a resume; no trial stays RUNNING, the finished count equals the cap, the failed trial's sizes are run again, and the two workers' first trials differ), tests/test_size.py (the garbled, wrong-kind and foreign storage files refused in one line with nothing under design written).
   * - A1
     - The amendment judges the role checks at fs_hot as stretch items, while the plan holds signal and bias transistors saturated at every corner. The replica stack gives VSD2 + VSD2C = VSG2, which is 0.24 V at fs_hot against about 0.37 V that M2 and M2C need, so the block could be signed off with the replica in triode there.
     - high
     - No sizing within the spec's bounds closes it: a denser pair raises VSG2 but also the VDSsat it needs, and pushes M5C and M5 below g at ss_cold and M1C above x elsewhere, and the standard-threshold PMOS puts g at 0.19 V (runs/replica_headroom_sky130.md, attempts 1 to 4). The review's fix, a level shift that closes the replica below the common gate, is now the committed design's (M15, M16 and RD between g and vcp, attempt 5 and the section The level shift in the committed design of runs/replica_headroom_sky130.md), reviewed in L1 to L6. On the sizing of run size_sky130_started_seed7_150 every role holds at all nine corners, M2 and M2C at fs_hot with +5 and +30 mV, and the sign-off after extraction passes all 13 spec items with yield_fs_hot at 40 of 40.
     - tests/test_saturation.py (every device at every corner of the configuration, fs_hot included), runs/size_sky130.md (Stretch items), runs/replica_headroom_sky130.md, ``signoff run signoff/fvf_sky130.toml``.
   * - A2
     - M2 and M2C are short at ff_hot, a locked corner, on the hand-sized design (7 and 40 mV), and fixing it costs gmb/ID, which the gain and rout rows rely on.
     - medium
     - The role checks at ff_hot are binding, so no candidate short there is written back. The sizing's finalist holds them with the rows (runs/size_sky130.md, Rows at their worst corner).
     - runs/size_sky130.md; tests/test_size.py (a short binding item blocks write-back).
   * - A3
     - With the least stretch margin as the second tier, one stuck item hides every other one, and iq is never reached.
     - medium
     - The second tier is the summed shortfall of the stretch items, so mending any one counts. Every row item is judged with the spec's design margin, a saturation margin is taken over the VDS its role needs, and the inversion and window margins over the limit passed. iq is still reached only once every stretch item holds; a designer here prefers the corner's robustness to a few microamperes, and the iq row is binding with its margin. The finding's failing case stood on the sizing before the level shift: M2C at fs_hot never held, so the objective never acted, and a run with ``--objective area`` repeated the iq run's first 78 evaluations exactly (their progress lines on stderr compared line by line). ``lofvf size --stretch print`` now judges and prints the stretch items but leaves them out of the cost, so the objective acts once the binding items hold. With the level shift every stretch item holds, and the iq and area runs of doc/fvf_follower.md (Sizing for area) both lowered their objectives with the default ranking.
     - tests/test_sizing.py (test_stretch_standing_sums_the_shortfalls, the tier order in both directions, test_printed_stretch_items_let_the_objective_act).
   * - A4
     - A stretch item that stays short stands on ``signoff/pending`` for good and blocks every release.
     - medium
     - No change: every figure not met stands on the pending list. A row that analysis and three recorded attempts show out of reach may stand at a release as unmet with its best figure, which runs/replica_headroom_sky130.md prepares.
     - ``signoff/pending`` (``lofvf:crossings:sky130``).
   * - A5
     - Write-back can pass a design that ``signoff run`` then fails: a true yield of 0.90 passes 36 of 40 in 63 % of draws, and an independent draw fails it in 37 %.
     - high
     - The confirmation draws the same 40 samples that ``signoff run`` draws (a fresh load per sample with the sign-off's own seed), so on the schematic both give the same count. The estimate must also clear the yield row with the spec's 5 % margin. What is left is the change after extraction, which the sign-off of the laid-out sized design must show; a second draw on other seeds is not added.
     - tests/test_confirm.py (the confirmation's samples equal the sign-off's at fs_hot); the sign-off of the sized layout stands under ``lofvf:size:sky130``.
   * - A6
     - A PMOS with its gate on its source measures 10.5 Mohm at fs_hot and 765 Gohm at ss_cold, a spread no window of 0.5 to 20 Mohm holds, and 0.5 Mohm is only 1.5 to 3 times Rx.
     - medium
     - MR's gate is on vss, so it conducts with VSG near 1 V; on the hand-sized schematic 1/gds runs from 0.86 Mohm (ff_cold) to 7.9 Mohm (ss_cold) (``make check-held``). Its loading of x through C1 reaches the rout and peaking rows, which the benches judge at every corner. The window's bounds come from the coupling time constant with C1 and M9's gate, as the spec's comment says; a window on that time constant itself is not built.
     - tests/test_held.py (1/gds against a second simulation of MR alone within 5 %), the mr_off fault entry in ``signoff/fvf_sky130.toml`` and tests/test_size.py (test_copy_with_mr_off_is_not_written_back).
   * - A7
     - 0.1 V of overdrive leaves CZ at 0.47 to 0.59 of its strong-inversion capacitance, and its spread moves the zero of RZ and CZ by about 2 times.
     - medium
     - Not changed: CZ's VSG is vdd less the DC level of x, which sizes barely move, and the hand-sized schematic has 0.19 V at ss_cold, so 0.3 V would refuse every candidate there. The capacitance that CZ really has reaches the bw and peaking rows, judged at every corner. A MIM capacitor in its place is a schematic change left to the next issue.
     - ``make check-held``; the ac bench rows bw and peaking.
   * - A8
     - A one-variable first simplex clipped at a bound degenerates, small steps round to designs already seen, and integer counts are never searched one finger at a time.
     - medium
     - A first vertex that would leave the cube takes the other sign; a design seen before is not simulated again; and once Nelder-Mead ends, single steps of one finger (or 5 % of a length's range) polish the best candidate within the count.
     - tests/test_sizing.py (test_first_steps_move_one_variable_each_within_the_cube, test_neighbours_move_one_variable_a_step_inside_its_bounds, test_polishing_spends_the_count_left_and_keeps_the_best).
   * - L1
     - g is reached through RD (about 50 kohm) and the diode M15, so capacitance from g or vcp to ground makes g lag out, and gm1 (about 4.2 gmb1) turns that lag into lost gain. With 100 fF from g and from vcp to vss the ac bench gave 8.2, 7.4 and 9.1 MHz of bandwidth at tt, ff_hot and ss_cold against the 10 MHz limit (20.4, 12.2 and 26.5 MHz without the level shift); 75 fF each still gave 18.4 MHz at ff_hot.
     - medium
     - Judged on the extracted layout rather than fixed ahead of it. With the wiring and junctions of the drawn layout (``parasitics = "rc"``), the ac bench on the level shift at the sizes that the sizing started from gave 16.1 MHz at ff_hot, 26.7 MHz at ss_cold, 15.7 MHz at fs_hot and 21.0 MHz at tt_low (``signoff sim signoff/fvf_sky130.toml ac --corner C`` after ``signoff run ... --only pex``), and on the committed sizing ``signoff run signoff/fvf_sky130.toml`` after extraction gave at least 14.4 MHz (ff_hot) and at most 1.37 dB of peaking (ss_cold) over the nine corners (doc/fvf_follower.md, Figures after extraction). The review's fix, capacitors from g and vcp to out, is not drawn.
     - ac bench rows bw and peaking at every corner after extraction in ``signoff run signoff/fvf_sky130.toml``.
   * - L2
     - The drain of M5C now sits at vcp, so M5C gives up the level shift of its headroom: 70 mV at ss_cold and 67 mV at sf at mid-input, and a dc sweep shows it leaving saturation at in = 1.05 V there, 70 mV under mid-input.
     - low
     - No change: the offset at 1.00 V moves by 0.1 mV and the input range (a stretch row) by under a point. The role check holds M5C at mid-input at every corner.
     - ``make check-saturation``; the dc bench's input range.
   * - L3
     - A short across RD meets every nominal row at every corner (offset at most 22.5 mV, gain 0.910 and rout 419 ohm at fs_hot), and the yield row misses it by one sample (35 of 40 at tt_low and sf).
     - low
     - The fault entry rd_short shorts RD in the schematic, and the saturation check at mid-input catches it, because M1 and M2 then lose their margin at every corner.
     - the fault entry rd_short in ``signoff/fvf_sky130.toml`` (tests/test_saturation.py).
   * - L4
     - The amendment's figure of 0.24 V for VSG2 at fs_hot is the first cut's; the sizing before the level shift has 0.31 V, and it already held vcp about 52 mV under g, so VSD2 at fs_hot moves only from 0.199 to 0.213 V. At fs_hot with the low resistor corner the shift is 62 mV and M1 and M2 keep 8 and 7 mV.
     - low
     - The text of doc/fvf_follower.md (Topology) names both figures. M1 and M1C share the out - x budget, so a larger shift only moves margin from M1C to M1.
     - doc/fvf_follower.md (Topology); the crossing corners of runs/crossings_sky130.md.
   * - L5
     - VSD1 equals VSD2 only to within 0 to 12 mV: M1C runs at 0.17 to 0.23 V while the diode M2C sits at its VSG (up to 0.685 V at ss_cold), which makes about 6 mV of the 10 mV systematic offset at ss_cold.
     - low
     - None needed, within the offset row. The design document gives the difference instead of equality.
     - dc bench offset row at every corner.
   * - L6
     - M15, with its bulk on out, cannot take a unit of M2's ABBA array, and M16 at 5.36 um is not the sinks' 5 um finger.
     - low
     - M15 is drawn as one unit at the centre of the pair row, inside the guard ring with M2's well, so M1 and M2 keep their centroid; M16 is one 5 um finger whose length the sizing chooses, drawn beside the sink rows.
     - tests/test_layout.py (the centroid cases with M15 and M16), ``make check-rules KIT=sky130``.
   * - T1
     - Regrouping the package breaks the fault patches and the cited commands: moving lofvf/equations.py into a subpackage leaves tests/faults/gm_gmb_swapped.patch naming a file that no longer exists, ``python -m lofvf.saturation`` and ``lofvf.held`` in the ``[[fault]]`` commands stop resolving, and documents cite module paths as the source of their figures.
     - high
     - The package is grouped by step (lofvf/kit, tables, spec, sizing, checks, simulate, timing, layout; README.md, Package layout). In the same change the patches were made again against the moved files (gm_gmb_swapped on lofvf/tables/equations.py, cascode_short on lofvf/layout/sky130_cells.py, guard_ring_removed and replica_gate_open on lofvf/layout/sky130.py), the ``[[fault]]`` command of mr_off names ``python -m lofvf.checks.held``, and the Makefile, README.md and doc/ name the new module paths. The run records under runs/ keep the commands that made them.
     - the faults check of ``signoff run signoff/fvf_sky130.toml`` after the regrouping: 8 of 10 caught, as on the same design before it, with m5c_double_l and m14_quarter_w the listed misses (rows F1, F2).
   * - T2
     - Removing duplicates moves figures while the evaluator's cause is open: sizes as ``.param`` names and as numbers gave offsets of 11.34 and 13.29 mV at ss_cold, so keeping one of ``evaluator.parametrise`` and ``ngspice.cell_lines``, or one of the typed-in Pelgrom constants and the kit's own, would move one caller's figures.
     - high
     - The order of the work: the evaluator's cause was found and mended first (rows B1 and T4: no size on a bin edge, the evaluator held to ``signoff sim`` at every corner), then the bench settings, then the regrouping, which keeps one copy of each pair and takes the kit's matching constants. On the committed design the hand start gives the same values and hand figures before and after the regrouping (``python -m lofvf.sizing.hand signoff/fvf_sky130.toml --kit sky130`` against runs/hand_start_sky130.md as it stood before), and the same tests pass.
     - tests/test_evaluator.py (test_agreement_with_signoff_sim_at_every_corner, test_candidate_agrees_with_signoff_sim_on_its_own_netlist), runs/hand_start_sky130.md, the full test run of ``make test``.
   * - T3
     - A class-AB slew estimate is optimistic where the row is tightest: with the square law and the fall of x that M3 needs, the peak M9 current gave about 12.5 V/us at fs_hot where the schematic gave 8.2 and the extraction 6.4 V/us, so a start that trims I9 or C1 to a predicted 5 V/us lands near 2.6 V/us.
     - high
     - The hand start sizes I9 from the class-A floor I9 = I1 + I2 + I15 + CL SR, at the larger of the row with its margin and the row over 0.78 (extraction took about 22 % of sr_rise on the committed layout), wherever the iq row leaves the current for it; where it does not, I9 is capped at the budget and the class-AB peak decides: x falls by M3's overdrive within M6's headroom, C1 / (C1 + cgg9) of that fall raises VSG9, and the load is refused when even M6's whole headroom on M9's gate leaves (I9,peak - I1 - I2 - I15) / CL under the row, with the equation and its numbers in the message. The peak estimate is the row's hand figure. On the hand start of the committed sizing it gives 8.73 V/us by hand at tt_low and at fs_hot, against 10.71 and 8.55 V/us simulated (runs/hand_start_sky130.md), and the class-A floor 5.69 V/us; I9 is capped there at 50 uA by the iq row with 7 % of room for the hot corners.
     - tests/test_hand.py (test_rising_edge_lands_within_a_quarter_of_the_transient at tt_low and fs_hot, test_class_a_floor_lies_under_the_transient, test_slew_past_the_class_a_budget_is_capped_and_met_by_the_class_ab_peak, test_slew_past_the_class_ab_peak_is_refused_with_its_equation).
   * - T4
     - The settle figure is a few microvolts, under ngspice's vntol, so a relative bound alone cannot hold the evaluator's figure to the sign-off's there (0.004 mV at ff_cold, for example).
     - medium
     - The evaluator is held to ``signoff sim ... --schematic`` within 0.1 % or, for a figure in mV, 0.01 mV, whichever is larger, for every figure of the dc, ac, slew and startup benches at every corner. On the committed sizes, off every edge, the loaded evaluator gives all 225 figures that signoff sim prints for the four benches at the nine corners within that bound, the nearest at 0.048 of it (runs/evaluator_agreement_sky130.md), so it stays the sizer's path; on the sizes that sat on edges it had not (11.34 against 13.29 mV of offset at ss_cold).
     - tests/test_evaluator.py (test_agreement_with_signoff_sim_at_every_corner, test_candidate_agrees_with_signoff_sim_on_its_own_netlist, test_agreement_bound_is_the_larger_of_a_share_and_an_offset).
   * - T5
     - The CI budget undercounts, and a 2-core measurement can run 8 test workers: the budget assumed 8 corners and 200 samples where CI runs 9 corners and 240 samples, the input_quarter_w fault reruns the mismatch samples on its own extraction, and pytest-xdist's ``-n auto`` counts cores through psutil, which ignores the affinity that ``taskset`` sets.
     - medium
     - The tests run with ``-n "$(nproc)"``, which follows the affinity, each test in folders of its own; the slew and startup benches take larger steps with a tight truncation tolerance (doc/fvf_follower.md, Bench settings), and no check, fault, corner, sample count or row was removed. Measured on clean clones with an empty HOME, all nine corners, 240 samples and the fault reruns counted: 834 s on all 8 cores and 1376 s held to 2 cores (spec check 551 s, faults check 422 s, tests 326 s).
     - runs/ci_time.md; each step's wall time printed by ``.ci/run``.
   * - B1
     - sky130's MOS models are binned in length and in width per finger, and a size exactly on a bin edge falls into the card on either side, depending on whether the netlist writes it as a number or as a ``.param`` expression. M6 at L = 0.5 um and 5 um per finger (W = 160 um, nf = 32) gave an offset of 13.29 mV at ss_cold with its sizes as numbers and 11.59 mV with any one of W, L or nf as a ``.param``. At L = 0.51 um the two forms gave 15.14 and 15.24 mV, and at L = 0.51 um with 5.16 um per finger both gave 16.467 mV. A lone device at M6's sizes at ss and -40 C, with VGS and VDS at 0.6 V, takes the card nlowvt_model.13 with its sizes as numbers and nlowvt_model.22, below both edges, with L or W as a ``.param``, and its current falls from 142.47 to 139.97 uA. At L = 0.52 um with 5 um fingers the two forms still take different cards (145.59 and 145.89 uA), and at L = 0.52 um with 5.5 um fingers they take the same card and the same current (runs/bin_edge_sky130.md).
     - high
     - Every sky130 length and finger width is held at least 10 nm off the bin edges read from the kit's model cards: by the spec's bounds and the sizer's grid (``Variable.snapped`` in lofvf/spec/sizing_spec.py), by the gm/ID tables, which are taken at 5.5 um fingers and at lengths off the edges (lofvf/tables/lut.py), and by the netlist check ``make check-bins``, a step of ``.ci/run``.
     - tests/test_bins.py, tests/test_spec.py (test_snapped_value_keeps_off_the_edges, the pair_length_edge and mr_finger_width_edge cases), tests/test_lut.py (test_length_on_a_bin_edge).
   * - F1
     - The planted fault m5c_double_l (M5C at twice its length) is caught by no row or check. On the sizing from the hand start (run size_sky130_seed7_200, M5C 55/0.57 um drawn at 1.14 um) it moves almost nothing: at the replica's 4.5 uA M5C runs below threshold, and at 1.14 um it falls in the model's 1 to 2 um length bin, whose threshold is 27 to 34 mV lower, which nearly cancels the halved W/L. M5C's VGS moves by -5.1 mV (ss_cold) to +8.5 mV (ff_hot), M5's drain the other way; M5's saturation margin goes from +1.6 to +6.7 mV at ss_cold and from +20.6 to +12.2 mV at ff_hot; the offset moves by -2.11 mV at ss_cold (12.77 to 10.66 mV) and +1.96 mV at ff_hot; peaking falls 1.0 to 2.6 % at ss_hot, ss_cold and sf; the yield stays 40 of 40 at tt_low. Nothing comes within reach of a limit (runs/m5c_double_l_sky130.md).
     - medium
     - None; a design is never made weaker so that a fault gets caught. Attempts so far: the saturation check at mid-input, with the cascode's 50 mV (run in the faults check of ``signoff run``, and on the schematic in runs/m5c_double_l_sky130.md); every row of the dc, ac, slew, startup and mc benches at all nine corners on the schematic (the same record); on the hand-sized first cut the fault left the cascode, the gain and the offset in place. The phase margin of the loop bench (``lofvf:bench:loop_sky130``) is the next attempt once that bench exists.
     - ``fvf_sky130:faults:m5c_double_l`` on ``signoff/pending``; runs/m5c_double_l_sky130.md; the faults check of ``signoff run``.
   * - F2
     - The planted fault m14_quarter_w (M14 at a quarter of its width) is caught by no row or check on the sizing from the hand start. It raises vbn, and M5C, which this sizing draws at 55/0.57 um with +128 mV of its cascode margin at ss_cold, keeps +13 mV at ss_cold and +24 mV at sf, so the cascode of the replica sink stays in place (``python -m lofvf.checks.saturation signoff/fvf_sky130.toml --kit sky130`` on the patched schematic). On the hand-sized first cut M5C left saturation at ss_hot, ss_cold and sf and the saturation check caught it.
     - medium
     - None; a design is never made weaker so that a fault gets caught, and here the fault leaves the function in place. The fault's command also exits 1 on this design, because the listed failing case test_vdsat_stays_under_the_overdrive of tests/test_saturation.py passes once M14 is narrower; that is no catch, since the command must print M5C.
     - ``fvf_sky130:faults:m14_quarter_w`` on ``signoff/pending``; the faults check of ``signoff run``.
   * - U1
     - In use: unloaded, the schematic oscillates after a step at every corner; with 1 pF the extracted peaking exceeds 3 dB.
     - medium
     - None; every row binds 5 pF (doc/fvf_follower.md, Ports).
     - ``signoff sim`` ac, slew ``--at cload`` once; no gate.

R1 to R11 come from the first review of the plan, C1 and C2 from the second, C3 to C8 from the review of the first cut and the work after it, S1 to S5 from the review of the sizing plan, A1 to A8 from a fresh review of the sizing amendment (stretch items, the role checks of CZ and MR, the first simplex), which read the requirements, the plan and the amendment and ran single-device operating points, L1 to L6 from a fresh review of the replica's level shift (M15, M16 and RD between g and vcp), which read the requirements, the plan and the amendment and ran the benches, operating points and decks of its own on the netlist of attempt 5 of runs/replica_headroom_sky130.md, T1 to T5 from the review of the amended sizing and CI plan, B1 from the cause of the evaluator's figures that review traced to the model bin edges, F1 and F2 from the faults check of the sizing from the hand start, and G1 to G10 from a fresh review of the ihp-sg13g2 topology (R4 under M6, whose gate comes from the copy M17, M17C, M8 and R8 of the replica current), which read the requirements, the plan and the change and ran decks of its own on a sizing of its own. A cover that is not written yet says so, and the item stands on ``signoff/pending``.
   * - G1
     - With I1 copied from I2 through M17, M8 and M6, the pair that sets the offset is M1 with M17, not M1 with M2: M2's threshold moves g under M1 and M17 alike and cancels, while M17's moves I1 and reaches the input times gm1/gmb1, as M1's does. A reference sizing of the reviewer's own, with M17 at half of M1's area, gave 9.55 mV of offset sigma and a mean of -8.29 mV at ff_hot over 200 samples (12.7 mV together, against the budget of 10.7 mV), 8.8 mV of it from the copy at tt_low.
     - high
     - The offset budget of the ihp-sg13g2 hand start counts M1 against M17, and M8, M6, R4 and R8 in the copy, in place of M2 and the sinks. On the committed schematic the sigma is 5.12 to 5.75 mV at the five yield corners with 40 samples and 40 of 40 samples pass at each (the offset_sigma and yield rows of ``signoff run signoff/fvf_sg13g2.toml``, schematic items).
     - the yield and offset_sigma rows of ``signoff/fvf_sg13g2.toml`` on the schematic; doc/fvf_follower_sg13g2.md (Mismatch).
   * - G2
     - The cascoded replica sink needs VDSsat5 + VDSsat5C + 50 mV at vcp, and with M2 saturated the reviewer's sizing left vcp at most 0.146 V at ss_cold against 0.284 V needed; its sinks carried 13.75 in place of 18.75 uA. The reviewer proposed dropping M5C, M13 and M14, since the copy makes I1 follow I2.
     - high
     - M5C is kept. On the study's sizes without M5C, M13 and M14 the gain falls from 0.987 to 0.993 to 0.958 to 0.975, rout reaches 427 ohm at ff_hot, past the 400 ohm that the sizing's margin asks, and the offset -10.7 mV there (``signoff sim runs/topology_sg13g2.toml dc ac --schematic -D netlist=topology_sg13g2_no_m5c``), so the copy does not cancel the sink's conductance. With M5C the short sinks (L = 0.3 um) carry 5.75 to 9.40 uA of the replica's 10 uA and the stack holds at every locked corner, M5C with +5.1 mV at ss_hot and +46.7 mV at ss_cold (saturation check on the committed schematic). The offset does not rest on the sinks' current, because I1 follows I2.
     - ``python -m lofvf.checks.saturation signoff/fvf_sg13g2.toml --kit ihp-sg13g2`` (doc/fvf_follower_sg13g2.md, Operating points); the sizer's saturation roles.
   * - G3
     - M8 drawn 5 % wider than half of M6 gave the reviewer's sizing a systematic offset of -8.1 mV at ff_hot and +3.9 mV at ss_cold, because VDS6 follows VGS3 while VDS8 = VGS8 (0.020 to 0.104 V apart).
     - medium
     - M8 is a free group of the sizing spec, so the sizer sets its width against the offset row with its 40 % margin at every corner. The committed schematic gives -2.74 to +3.71 mV at the eight corners (dc bench, schematic items).
     - the offset row of ``signoff/fvf_sg13g2.toml`` on the schematic.
   * - G4
     - Without a level shift x = VGS3 must sit above I1 R4 + VDSsat6 + 50 mV for M6 and under out - VSD1 - VDSsat1C - 50 mV for M1C. The reviewer's sizing missed the ceiling by 8 mV at ss_cold and 20 mV at ss_hot, and met the floor at ff_hot by 2 mV.
     - medium
     - Both bounds are roles of the saturation check (M6 and M1C as cascodes), which the sizer holds at every corner. On the committed schematic M6 keeps +24.9 mV at ff_hot and M1C +74.8 mV at ss_cold.
     - the saturation check at every corner of ``signoff/fvf_sg13g2.toml``; runs/crossings_sg13g2.md for the crossing corners.
   * - G5
     - A replica_gate_open patch that opens M2's own gate leaves the offset within -0.8 to -23.5 mV at the six low-supply corners, so the offset row would miss it: g no longer depends on M2.
     - medium
     - The ihp-sg13g2 fault is not written yet. Its patch must open the gate that the fault names on this topology, and a cut that the design hides stays a listed miss.
     - ``lofvf:fault:replica_gate_open_sg13g2`` on ``signoff/pending``.
   * - G6
     - I17 and the vbn branch take 8.0 to 10.1 uA of the 80 uA budget in the reviewer's sizing, and a class-A floor for M9 that leaves out I17 costs 1.1 to 1.4 V/us of rising slew at 5 pF.
     - medium
     - The ihp-sg13g2 hand start takes I17 into the floor of I9 and into the current budget. The committed schematic draws 43.7 to 63.1 uA at the eight corners (dc bench, schematic items), with I17 at 2.88 to 4.70 uA (runs/topology_sg13g2.md, Operating points).
     - the iq and sr_rise rows of ``signoff/fvf_sg13g2.toml``; doc/fvf_follower_sg13g2.md (Current budget).
   * - G7
     - The plan's gain, mismatch and Rx relations describe sky130's arrangement; on ihp-sg13g2 the gain rests on the copy (0.59 to 0.79 without its action in the reviewer's sizing), Rx is ro6 (1 + (gm6 + gmb6) R4), and the mismatch pair is M1 with M17.
     - medium
     - doc/fvf_follower_sg13g2.md works every row for this topology, with M17, M17C, M8 and M6 in the saturation roles.
     - doc/fvf_follower_sg13g2.md (Hand calculations); design/sg13g2/roles.toml.
   * - G8
     - cascode_short with R4 in place of the diode puts x at I1 R4 (0.090 to 0.108 V), M3 turns off, out settles 160 to 216 mV above in and rout reaches 2.5 to 3.4 kohm; the fault is caught, but not through the 1/gm4 of the plan.
     - low
     - The ihp-sg13g2 fault entry and its hand calculation at the faulted operating point come with the layout.
     - ``lofvf:fault:cascode_short_sg13g2`` on ``signoff/pending``.
   * - G9
     - Rx falls 18 % from -40 to 125 C because gm6 R4 falls, so the least Rx and the highest rout sit at ff_hot, not at ss_hot.
     - low
     - The rout row binds at ff_hot on the committed schematic too (309 ohm against 500), and the crossing corners with bcs and wcs resistors at 125 C give at most 288 ohm.
     - the rout row of ``signoff/fvf_sg13g2.toml``; runs/crossings_sg13g2.md.
   * - G10
     - The layout cannot draw M8 at 0.525 of M6 from identical fingers without 40 fingers in M6, M17 has no place in the pair's array, and R8 and R4 have no matched arrangement.
     - low
     - The layout is the next step (``fvf_sg13g2:spec:*`` rows after extraction). Its placement must take M17 into the pair's common centroid, draw R8 from two units of R4, and give M8 and M6 a whole ratio of fingers.
     - ``fvf_sg13g2:spec:*`` rows on ``signoff/pending``.
