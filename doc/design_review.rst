Design review
=============

Findings against the architecture, each with the case that fails, its severity, the fix or the reason for none, and the test or run that covers it. R1 to R11 come from the first review of the plan; C1 and C2 from the second. A cover that is not written yet says so, and the item stands on ``signoff/pending``.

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
     - Not built for ihp-sg13g2 yet. On sky130 the VDS and VDSsat table at ff_hot and ss_cold shows every device saturated but M2C at ff_hot.
     - doc/fvf_follower.md (Operating points) for sky130; ihp-sg13g2 stands as ``fvf_sg13g2:*`` rows.
   * - R6
     - With 3 mV of pair mismatch and gm/gmb of 5 the offset sigma is 15 mV and 36 passes in 40 come with probability 0.67.
     - high
     - Sinks at L = 4 um. The sinks count as much as the pair (offset per threshold shift 2.2 to 3.8 mV/mV), and the schematic gives 6.8 to 7.5 mV of sigma at the yield corners, 38 to 40 passes in 40.
     - mc bench, yield row with 40 samples at tt_low, ss_hot, ff_hot, sf and fs.
   * - R7
     - Quartering M1 raises the offset but lowers rout, and a schematic-only patch leaves the old M1 in the layout.
     - medium
     - One fault entry held to spec:yield, with a build that remakes netlist and layout. On this design the quartered M1 raises rout instead (2.6 to 4.5 kohm after extraction), because M1 must then carry the sink current at four times the replica's density and the loop no longer holds; the offset reaches +407 to +472 mV.
     - The input_quarter_w fault entry in ``signoff/fvf_sky130.toml``, held to the yield row.
   * - R8
     - ``--kit ihp-sg13g2`` would name files that do not exist, and process names in ``--corners`` are not locked corner names.
     - medium
     - One kit table in lofvf/kits.py maps both kits to the short names used in every path.
     - tests/test_kits.py and tests/test_cli.py (nokit, and ``lofvf signoff --kit ihp-sg13g2`` against a stub signoff). The corner expansion of ``lofvf bench`` is not built yet (``lofvf:bench:command``).
   * - R9
     - A fit at VBS = 0 cannot separate gamma from 2phiF, and a gm and gmb swap hides at small VBS.
     - medium
     - gamma and 2phiF are fitted from the threshold over the VBS axis of the tables with the test points left out, beta from the current at VBS = 0, and the fits call no gm or gmb function. ihp-sg13g2 agrees within 12.3 %. On sky130 gm agrees, but gmb misses by +31 and +76 % and VDSsat by +22 and +17 %: the model's threshold moves 84 and 105 mV at VBS = -0.3 and +0.3 V while the gate voltage at the test current moves only 60 and 70 mV, and the model's VDSsat carries a bulk-charge factor that the square law lacks. Those four cases stay as listed misses.
     - tests/test_op_agreement.py (the sky130 gmb and VDSsat cases as strict expected failures) and the gm_gmb_swapped fault entry in ``signoff/fvf_sky130.toml``; ``lofvf:proof:op_sky130`` stays on the pending list.
   * - R10
     - Sizing at low supply and 27 C missed the hot, cold and nominal-supply corners that bind.
     - medium
     - The first cut is sized by hand against all eight locked corners with ``signoff sim``. ``lofvf size`` is not built yet.
     - ``lofvf:size:sky130`` on the pending list.
   * - R11
     - An interrupted Optuna study neither resumes nor reproduces.
     - medium
     - Not built yet.
     - ``lofvf:size:sky130`` on the pending list.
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
