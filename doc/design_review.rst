Design review of saichop
========================

The plan was reviewed before any circuit was drawn. Each finding below was shown with a concrete failing
case and fixed in the plan. The last column names the test or run that covers the fix, and says where that
part is not built yet (those items stand in ``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - With C1 taking the input in S and the reference in T and C3 cross-coupled, each stage realises
       y[n] = -y[n-1] + a(u - v). Wired straight, the loop is unstable for every quantizer gain, and an
       ideal loop at DC +0.5 leaves the stage 1 range by cycle 7.
     - serious
     - The pairs from stage 1 to stage 2 and from stage 2 to the comparator are crossed
       (``spice/saichop_modulator.spice``).
     - ``pole`` checks the sign of the injected charge of each stage (it fails on the wrong sign), and
       ``dc_transfer`` runs DC -0.5 and +0.5. ``tests/test_model.py`` gives the model the pole bench's
       injection and requires the sign that the pole bench expects.
   * - DR-2
     - Stage 2 has no capacitor that brings CM charge to its summing nodes when only paired shorting
       switches are used, so the summing-node CM drifts and OTA2's tail is starved.
     - serious
     - Cdb's left plates sit on an on-chip vcm node (0.6 V, rppd divider between the references,
       MIM-decoupled) in S, so Cdb restores the summing-node CM every cycle.
     - ``cm_restore`` at every corner in CI (stage 2 alone on bench phases): both summing nodes started at
       0.5 V and both at 1.0 V, the row ``stage2_cm_restore`` taking the worse. The planted fault that puts
       Cdb's left plates on vrefp in S fails that row at every corner.
   * - DR-3
     - The first noise budget left room to 54.0 dB, not to the 54.5 dB target, and an ideal loop with that
       noise gives 53.3 to 55.0 dB over tones and seeds.
     - serious
     - Thermal noise is budgeted at 100 uVrms or less at 110 C (a1 = 0.3, C1 = 0.75 pF, stage 1 output
       CM 0.5 V), and the locked SNDR figure is taken at a coherent tone near 15 kHz with 2^18 samples.
     - ``noise`` at 110 C. The model bench with noise at four tones is not built yet.
   * - DR-4
     - At 1.08 V and 110 C a 0.6 V output CM leaves the top PMOS pair of OTA1 about 5 UT a device at the
       edge of the row 1 swing, and the gain collapses.
     - serious
     - Stage 1's output CM is 0.5 V (its CMFB samples one VREFP and two VREFN units). Stage 2 keeps 0.6 V.
     - ``ota1_gain`` and ``stage1_step`` at -20 C and 110 C at every corner in CI. The pole bench at the
       slow and hot crossing is not run yet.
   * - DR-5
     - At slow, 1.08 V and -20 C the NMOS and PMOS thresholds add up to the supply, so a minimum-length
       transmission gate passing 0.6 V is subthreshold and a C3 switch reaches kilohms.
     - serious
     - Switch lengths are chosen for the lowest threshold (NMOS 0.5 um, PMOS 0.2 um) and widths for
       Ron at that crossing.
     - ``ron_sweep`` prints the worst Ron of the input path, the summing-node switch and a C3 switch
       over 0.3 to 0.9 V (354, 354 and 237 ohm at slow with ``signoff sim``). No row reads it, so
       ``signoff run`` does not run it in CI. ``pole`` runs at slow in CI.
   * - DR-6
     - Settling was sized from the OTA alone. With every switch R·C in the T loop the time constant at
       slow is 7.1 ns, so a 0.4 V step takes 51 ns.
     - serious
     - The settling budget counts every switch in the T loop (C3 switches 300 ohm or less, C1 path
       800 ohm or less, gm1 about 2.9 mS).
     - ``stage1_step`` prints the 0.4 V step and the largest flip at every corner and both temperatures.
   * - DR-7
     - Counting OTA1 noise in T only misses the sample at the end of S and underestimates OTA1 noise by
       a factor of 1.86 in power.
     - serious
     - OTA1's budget counts both samples.
     - ``noise`` runs .noise of the S and the T network of each stage and weights them.
   * - DR-8
     - ``dc_transfer`` had no defined start. The fourth sinc3 output weighs cycles 35 to 128 while
       bias, CMFB hold capacitors and the chop divider may still settle, and one chop slip moved +0.5 to 0.395.
     - serious
     - A rst pin clears both resonators differentially, sets the chop state and holds the decimator in reset.
       Benches hold rst for 32 cycles and count the 128 cycles from its release.
     - ``dc_transfer`` counts from the release. At typ, preambles of 8, 32 and 64 cycles and the count
       started on the other chop state (``--reset-cycles``, ``--skip``) give outputs within 0.1% FS of each
       other (``doc/design_notes.rst``, Reset preamble length).
   * - DR-9
     - The pairing of each bit with a chop value was open, and CH toggled at the edge at which the
       decimator sampled chop, so one plausible clock generator read +0.5 as -0.5.
     - moderate
     - bit and chop launch at the clk rise and hold to the next rise. The decimator samples both at the fall.
     - ``dc_transfer`` at +0.5 and -0.5, and ``decimator_bench``, whose last case starts with chop low and
       moves chop 0.3 ns after the sampling edge. The planted fault that pairs each bit with the chop state
       of the cycle before fails that bench.
   * - DR-10
     - The first CI estimate was 125 to 170 CPU-minutes, with dc_transfer in two waves and a 15-minute
       serial mismatch chain.
     - moderate
     - No bench may take more than 8 CPU-minutes at any corner. The pole bench holds nine states of its
       ring, ``dc_transfer`` solves with KLU at reltol 1e-3 with steps of at most 2 ns and reruns nothing,
       ``cm_restore`` and ``clock_order`` are block benches, and decks save only the nodes that their
       measures read. Each ``dc_transfer`` run still takes more than 8 CPU-minutes (``signoff/pending``).
     - Every deck prints its own ngspice process's CPU time, read from /proc, and each command bench its own
       and its children's. CI prints each bench's CPU-minutes and their sum beside the elapsed time, then
       the user and system time of the whole run by ``times``, which the budget is held to.

A second reading of the plan found two more cases. They were checked with the shortest simulation that
shows them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-11
     - If the chop state toggles at the fall of clk, it can change while Sd is still high, so for a moment
       the crossed input gates turn on beside the straight ones and short vinp to vinn. Which edge wins
       is a race between two gate paths.
     - serious
     - The divider that holds the chop state is clocked from the last Sd driver stage through a delay (a
       minimum inverter into a MIM capacitor, then two inverters), so the state changes only after both
       input gate signals have fallen. The order is causal, not a race.
     - ``clock_order`` rows ``phase_nonoverlap``, ``plate_phase_gap`` and ``chop_state_order`` at every
       corner in CI (chop margin 0.33, 0.64 and 0.20 ns at typ, slow and fast). The crossings are not run yet.
   * - DR-12
     - Only C1 sets stage 1's summing-node CM, so it follows the input CM (about 1.5 V minus the input CM).
       With one sense line moving alone the OTA1 input CM moves with the signal, and at slow its tail can
       be starved. Every bench held the input CM at 0.6 V.
     - serious
     - The input CM range is stated (one line at 0.6 V, the other from 0.3 to 0.9 V). ``dc_transfer`` now
       holds vinn at 0.6 V, so its +-0.5 inputs run at input CMs of 0.75 and 0.45 V. No CM cancellation on
       C1 is built. OTA1's input cascode is stacked on its tail, so its gate follows the summing-node CM
       and the pair keeps its tail at both ends (design notes, OTA1 attempt 7).
     - ``dc_transfer`` at every corner in CI, with the project row ``input_cm_range`` on its two CM ends.

The review of the first transistor-level cut found ten more faults.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-13
     - OTA1 at typ and 110 C with its outputs at 0.5 V: the input cascode (gate on vdd) at Vds 0.10 V
       against Vdsat 0.20 V, the NMOS output cascode at 0.163 V against 0.170 V. The cascode gates come
       from single small devices that do not track the devices they bias, and the gain is 42.5 dB.
     - serious
     - In part. Every cascode gate now comes from a replica at its own density (the input cascode's from a
       stack on the tail), the output CM is 0.54 V and the pair carries 44 units against 28 in each folding
       source (attempt 7 in ``doc/design_notes.rst``). ``signoff sim`` gives 60.6, 61.2 and 60.5 dB at
       -20 C but 54.0, 47.5 and 55.9 dB at 110 C at typ, slow and fast. A sweep with ideal cascode gates
       reaches only 51.6 to 54.8 dB at 110 C, so the rest needs headroom in the signal path.
     - ``ota1_gain`` at -20 and 110 C at every corner in CI, printing ``sat_margin_mv``.
   * - DR-14
     - OTA1 noise 202 uVrms in band against the 55 uVrms budgeted, so row 5 reads 232 against 150.
     - serious
     - In part. Measured by the rebuilt bench (DR-15, DR-22), OTA1 gives 92 to 99 uVrms and row 5 reads
       133.5, 135.0 and 139.5 uVrms at typ, slow and fast, which meets the row but not the 130 uVrms
       aimed at. None of the levers has been tried. The folding sources give 54 to 58% of OTA1's part.
     - ``noise`` at 110 C at every corner in CI, with each phase's share and the five largest devices.
   * - DR-15
     - In the noise bench's frozen phases OTA1's cmc has no DC path and floats to a gmin value, so 34 uA
       of CM current flows through the 1 GH tie.
     - serious
     - Fixed. A transient of the same network gives the level of every node with no DC path at the end
       of S and of T, the ties take those levels, and the script fails above 1 uA in any tie.
     - ``noise``, which prints the largest tie current.
   * - DR-16
     - ``cm_restore`` started one summing node at 0.5 V and the other at 1.0 V, a CM start of 0.75 V.
     - serious
     - The deck runs both starts, both nodes at 0.5 V and both at 1.0 V, and prints the worse.
     - ``cm_restore`` at every corner in CI.
   * - DR-17
     - The strobe and Sd came three gates from the same node, so Sd loaded y2 with stage 2's C3 within
       0.1 ns of the strobe.
     - moderate
     - The strobe is a NOR of td and rst, so the comparator decides at the fall of Td, and Sd is S delayed
       on both edges.
     - ``clock_order`` row ``strobe_before_plates`` (at least 0.5 ns) at every corner in CI.
   * - DR-18
     - The pole fit took all 13 held states, the first three with the start transient, so stage 1 read
       1.05% at typ with no mismatch.
     - serious
     - The block benches run on bench phases from a defined state. ``pole`` injects one DAC step after one
       reset cycle, fits from the third held state on and prints the fit's residual.
     - ``pole`` with 30 samples at every corner in CI. Stage 2 holds at every corner with OTA2's
       replica-biased input cascode. Stage 1 still misses at fast, where OTA1's gain falls when hot.
   * - DR-19
     - At slow OTA2's output CM fell over cycles to 0.074 V, and a decision went the wrong way.
     - serious
     - Every mirror in OTA2 uses one NMOS unit and one PMOS finger, the CMFB holds two thirds of each sink,
       and the folding cascode gate comes from a triode stack.
     - ``loops`` at slow (output CM 0.5999 V) and ``dc_transfer`` at slow in CI.
   * - DR-20
     - The comparator's SR latch solved its operating point at the balance point, most slow operating
       points fell back to a transient one, and 8 of 30 pole samples stopped at typ.
     - serious
     - The SR latch moved into the clock generator, where rst clears it, and every storage loop there has
       a NOR with rst. The strobe is held low in reset. The load stage in the block benches is held in
       reset, so it no longer runs into its rails.
     - ``clock_order`` at every corner (gmin stepping converges, no fallback), ``pole`` with 30 samples.
       OTA1's CMFB control node still has no DC level in reset.
   * - DR-21
     - ``startup`` timed the bias current to its own final value, so a start-up device left on passed.
     - moderate
     - The bench prints the start-up device's current after settling as a share of the bias current.
     - ``startup`` row ``bias_startup_leak`` (at most 1%) at every corner in CI.
   * - DR-22
     - The noise bench integrated the stage outputs from 1 kHz to 10 GHz as thermal noise, including the
       flicker noise below 1 MHz that the chopper moves out of the band.
     - serious
     - Fixed. The bench integrates the voltage across C3 at the end of S and the charge that C1 and C3
       take from the summing nodes at the end of T, and the script keeps only the white sources of the
       circuit cells, extended flat to DC, with switch noise left to the kT/C sum.
     - ``noise`` at every corner in CI; ``tests/test_noise_sum.py``.

The review of the drawn stage 1 read both cells' netlists, layout scripts and merged extractions, the two fault
patches and the pole deck, solved the resonator's charge on the extracted capacitances with an ideal OTA,
reran one pole sample with 25 reset cycles, and ran a clean-clone CI. It found five more faults.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-23
     - The array's wiring channel runs full-width tracks in one order for both sides, so couplings of one
       side have no twin on the other (c3lp to c3rn 25.0 fF against c3ln to c3rp 1.2 fF, outp to c3ln 31.1
       against outn to c3lp 5.5 fF, outn to sb 24.1 against outp to sb 0.1 fF). With an ideal OTA the unit
       capacitors alone give 1+p = 0.000% and the extracted wiring 0.472%, about half of the typ mean
       behind the stage 1 pole error of 1.24%.
     - serious
     - The channel is to be mirrored about a vss track, so that each net of one side sees the neighbours
       of its twin, with switched C3 plates, outputs and clock lines shielded from one another and each
       track ended at its last drop.
     - Not built yet (``signoff/pending``, ``ota1_redesign`` and ``stage1_pole_error``). The test that solves
       the resonator's charge on the extracted capacitances, holding the wiring term under 0.1%, comes with
       the mirrored channel.
   * - DR-24
     - The planted OTA1 fault (a CMFB reference unit on vdd) aims at ``ota1_dc_gain``, which already fails
       at 110 C, and signoff judges a fault by whole rows, so no circuit fault was caught.
     - serious
     - Each planted fault aims at a short row that passes at every corner without it. The CMFB-unit patch
       stays in ``tests/faults/`` and in ``signoff/pending`` until the gain row is met.
     - The [[fault]] entries: Cdb on vrefp aimed at ``stage2_cm_restore`` (84.7, 94.7 and 64.0 mV at typ,
       slow and fast in a patched copy, against 6.2, 8.6 and 4.8 mV), the late chop pairing aimed at
       ``decimator_bench`` (146 of 176 outputs wrong), and the array's C1n top plates on the wrong bus
       aimed at LVS. The fault that moves a model figure is not entered while ``model_sndr`` misses at
       slow and fast (``signoff/pending``).
   * - DR-25
     - Stage 1 is extracted a cell at a time and joined in ``spice/saichop_stage1.spice`` by ideal nets, and
       OTA1's drawn netlist drops the schematic's wire estimates (15 fF on each summing node, 35 fF on each
       output), so the wires between the array and OTA1 carry nothing in any bench.
     - serious
     - A stage 1 top cell in Magic that places both cells, wires them symmetrically and is extracted as one
       cell.
     - Not built yet (``signoff/pending``, ``ota1_redesign``).
   * - DR-26
     - The pole bench released reset after one cycle, so OTA1's output CM was still settling (0.62 to
       0.73 V at typ against 0.54 V) while the ring was fitted. One typ sample read 0.983% with a fit
       residual of 0.048%, and 0.917% with 0.006% after 25 reset cycles.
     - moderate
     - The pole bench starts OTA1's CMFB hold node (cmc) at the level that 25 reset cycles reach, 0.338,
       0.319 and 0.300 V at slow, typ and fast, as a function of the supply. The output CM at the step is
       then 0.52 to 0.54 V and the fit residual 0.002 to 0.015%.
     - ``pole`` at every corner, with the fit residual printed.
   * - DR-27
     - The plain folded cascode cannot hold OTA1's gain hot. Seven recorded attempts give 48.7 to 55.0 dB
       at 110 C extracted, and ideal cascode gates 51.6 to 54.8 dB, because the pair, the input cascode and
       the folding source share about 0.6 V at 1.08 V. The same gain sets the stage 1 pole error, and the
       pair in triode the settling at slow and 110 C (41.2 ns).
     - serious
     - A gain-boosted folded cascode without the input cascode, aimed at 70 dB or more extracted at every
       corner and both temperature ends.
     - Not built yet (``signoff/pending``, ``ota1_redesign``). ``ota1_gain``, ``stage1_step``, ``pole`` and
       ``loops`` on the extracted stage will cover it.
   * - DR-39
     - At ff, 1.08 V, 110 C the input cascode's gate would exceed vdd, so the pair sits in triode and the
       transfer errs 8.8% FS.
     - serious
     - Not built: dropping the input cascode slows stage 1 at slow.
     - ``make crossings`` (``signoff/pending``).
   * - DR-40
     - The datasheet named the fourth sinc3 output the first complete one, but the third already weighs
       all 94 decisions after the release.
     - minor
     - The datasheet names the third.
     - ``decimator_bench`` checks every output, the third included, against a direct 94-tap sinc3.
   * - DR-41
     - Each of OTA1's 12 end dummies had its gate bars 0.185 um from the guard ring, and the bars join the
       wide metal1 tie, so rule M1.e asks for 0.22 um; the kit's deck drops the bars' 0.125 um step when it
       finds the wide parts and passes them.
     - minor
     - Each dummy's tie reaches the ring on both sides and at its end (``layout/saichop_ota1.tcl``).
     - Not in CI: a scratch KLayout script of that reading of M1.e finds none in the built layout; ``drc``
       of ``signoff/saichop_stage1.toml`` runs the kit's deck.
