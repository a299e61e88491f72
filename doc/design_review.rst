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
       ``dc_transfer`` runs DC -0.5 and +0.5. The check of that sign against the model waits for the model.
   * - DR-2
     - Stage 2 has no capacitor that brings CM charge to its summing nodes when only paired shorting
       switches are used, so the summing-node CM drifts and OTA2's tail is starved.
     - serious
     - Cdb's left plates sit on an on-chip vcm node (0.6 V, rppd divider between the references,
       MIM-decoupled) in S, so Cdb restores the summing-node CM every cycle.
     - The ``dc_transfer`` run with stage 2's summing nodes started at 0.5 V and 1.0 V is not built yet.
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
     - ``dc_transfer`` had no defined start. The first complete sinc3 output weighs cycles 35 to 128 while
       bias, CMFB hold capacitors and the chop divider may still settle, and one chop slip moved +0.5 to 0.395.
     - serious
     - A rst pin clears both resonators differentially, sets the chop state and holds the decimator in reset.
       Benches hold rst for 32 cycles and count the 128 cycles from its release.
     - ``dc_transfer`` counts from the release. Its runs with a 64-cycle preamble and both chop start
       states are not built yet.
   * - DR-9
     - The pairing of each bit with a chop value was open, and CH toggled at the edge at which the
       decimator sampled chop, so one plausible clock generator read +0.5 as -0.5.
     - moderate
     - bit and chop launch at the clk rise and hold to the next rise. The decimator samples both at the fall.
     - ``dc_transfer`` at +0.5 and -0.5. The decimator bench case with chop moving 0.3 ns after the sampling
       edge is not built yet.
   * - DR-10
     - The first CI estimate was 125 to 170 CPU-minutes, with dc_transfer in two waves and a 15-minute
       serial mismatch chain.
     - moderate
     - No bench may take more than 8 CPU-minutes at any corner. The pole bench rings 12 cycles, and decks
       save only the nodes that their measures read.
     - CI prints the CPU time of every bench and its own wall time.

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
       be starved. Every bench holds the input CM at 0.6 V.
     - serious
     - Not fixed yet. At typ, with one line held at 0.6 V and the other at 0.9 V or 0.3 V, the summing-node
       CM ranged over 0.76 to 0.90 V and 0.85 to 1.05 V, and the first complete sinc3 outputs read +0.4966
       and -0.4991 (0.34% FS worst), so the modulator still works at typ. The input CM range and a CM
       cancellation for stage 1 are open.
     - Scratch runs of the ``dc_transfer`` deck at typ with one line held. The row at the input CM ends and
       the slow corner is not built yet (``input_cm_range`` in ``signoff/pending``).
