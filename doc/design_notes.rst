Design notes
============

Each entry is a failure met while the first transistor-level cut was built, with the bench that showed it,
its cause and its fix. Figures are from the schematic unless an entry says otherwise.

Switches
--------

Minimum-length transmission gates are off at slow
  Seen: a device sweep at slow (ss, 1.08 V, -20 C). A 10/10 um gate at L 0.13 um reached 8.6 kohm at
  0.55 V, against 716 ohm at typ.
  Cause: the short-channel thresholds of the NMOS and the PMOS add up to about the supply at that
  crossing, so neither device has overdrive near mid-rail.
  Fix: NMOS L 0.5 um and PMOS L 0.2 um (the lowest thresholds at slow), Wp = 2 Wn, widths set for Ron at
  slow. ``signoff sim signoff/saichop.toml ron_sweep --corner slow`` gives 354 ohm for the input path and
  237 ohm for a C3 switch.

Summing-node switch read too high
  Seen: ``ron_sweep`` at typ, first version, 172 ohm against 132 ohm for an input gate of the same size.
  Cause: the bench took the resistance at C1's bottom plate, where the top-plate parasitic adds R·Cp/C1.
  Fix: the bench divides the top-plate voltage by the summing-node current (132 ohm).

Sweep loop lost its vectors
  Seen: ``ron_sweep`` printed ``sum_switch_ohm =`` with no value.
  Cause: vectors made with ``let`` after the ``dc`` analysis belong to its plot, so the later ``ac`` loop
  could not see them.
  Fix: the loop uses ``foreach`` with a ``set`` variable and reads currents from the saved branch.

OTAs
----

Folded cascode gain too low in the first cut
  Seen: a DC sweep of OTA1 at typ gave 49 dB.
  Cause: the kit's lv NMOS has an intrinsic gain of only 20 to 35, and the input devices' output
  conductance set the folding-node resistance.
  Fix: an input cascode, folding sources at L 2 um and NMOS cascodes at gm/Id 18. The sweep gives 62.6 dB
  at zero output and 60.8 dB at +-0.3 V, so the row's 60 dB is met at typ with little room and the plan's
  63 dB is not (see ``signoff/pending``).

Tail mirror ratio off
  Seen: 450 uA in the tail instead of 340 uA at typ.
  Cause: a 2 um single-finger diode mirrored into wide fingers.
  Fix: equal 2 um fingers on both sides (ng = 34).

Output CM off
  Seen: 0.434 V with a quarter of the sink under CMFB control.
  Cause: the fixed half of the sink overpowered the controlled part, and the CM followed the replica.
  Fix: a 50/50 split of the sink and a trimmed tail replica. The CM still depends on replica matching.

OTA2 dead at slow
  Seen: ``loops`` at slow, OTA2 output CM 0.04 V, no CM margin measurable.
  Cause: OTA2's replica uses 0.36 to 0.6 um single-finger devices that do not track the wide main devices,
  so its CMFB bias level is too high and the fixed sink half overpowers the sources.
  Fix: not done in this cut. The replica needs the main devices' finger geometry at integer ratios, or a
  larger CMFB share of the sink.

OTA1 gain collapses when hot
  Seen: ``signoff sim signoff/saichop.toml ota1_gain --corner typ`` on the first cut, 63.4 dB at -20 C
  and 42.5 dB at 110 C.
  Cause: the input cascode had its gate on vdd, so at 110 C it sat at Vds 0.10 V against a Vdsat of
  0.20 V, and the NMOS output cascode had 0.163 V against 0.170 V. Both cascode gates came from single
  small diodes that do not track the devices they bias (vcp fell from 0.43 V to 0.28 V).
  Fix: the input cascode is gone, and the pair runs at L 1 um instead. Each output cascode gate comes
  from a replica of that cascode at its own current density (MB4 for MPC, MB6 for MNC) stacked on a
  resistor that sets the Vds of the device under it. The sinks (L 4 um) and the NMOS cascodes (L 2 um) run
  in weak inversion so that both fit under a 0.35 V output. The same command then gives 47.0 dB at
  -20 C and 53.2 dB at 110 C, with the least Vds - Vdsat +23.2 and -7.6 mV at the +-0.3 V edges. The steps
  that stay inside +-0.3 V give 67 to 72 dB at -20 C. The lowest step is the one that reaches out to
  -0.40 V (0.30 V on the low output), where the NMOS cascode and sink run out of headroom (see Open
  limits).

Cascode replica with one wide finger
  Seen: a DC sweep of OTA1 alone with an ideal bias current (a scratch deck, not a project bench) at
  typ and 110 C. The bias resistors had been chosen with replicas of 75 um and 80 um in one finger each.
  With eight fingers, like the main devices, vcp rose by 0.25 V and the folding sources fell 78 mV into
  triode.
  Cause: the kit's model does not treat one wide finger like the main devices' 10 um fingers, so the
  one-finger replica was not at the cascode's current density and the resistor chosen around it was off.
  Fix: MB4 and MB6 use eight fingers and the CMFB replica devices two, close to the main devices' finger
  widths, and RP was chosen again (75 um) with them.

Sink bias drop grew faster than Vdsat
  Seen: ``ota1_gain`` at typ with MNS's Vds set by 46 um of rppd. At -20 C the sinks sat within 6 mV of
  Vdsat, and at 110 C the NMOS cascode was 45 mV below it at the -0.39 V step.
  Cause: the drop I R follows the bias current, 1.64 times from -20 to 110 C, while the sinks' Vdsat
  grows about 1.3 times.
  Fix: 1.8 kohm of rppd in series with 12 kohm of rhigh, whose -2300 ppm/K brings the drop's rise to
  about 1.3 times. The sinks then keep +22 mV or more at -20 C.

Bias current spread
  The OTA1 unit current from ``saichop_bias`` is 6.64 uA at slow and 17.0 uA at fast, 2.56 times. Every
  current in OTA1 is a ratio of that unit, and both cascode bias drops are I R products of it. The
  spread therefore sets three rows. Settling (row 2) is set at slow, where the tail and the folding
  branch have the least current for slewing and gm. The saturation margins behind the gain row (row 1)
  are set at the temperature ends, the NMOS cascode at fast and 110 C and the sinks at slow and -20 C.
  Power (row 4) is judged at typ only, so the 1.7 times higher current at fast does not count there.

Summing-node CM range of OTA1
  The summing-node CM follows 1.5 V minus the input CM, so it moves from 0.75 V to 1.05 V when one input
  line moves alone from 0.3 to 0.9 V. A DC sweep of OTA1 alone (scratch deck) holds the tail, the
  cascodes and more than 59 dB of gain at 0.75 V at every corner. At 1.05 V and slow, 110 C, the pair's
  Vds falls 57 mV below Vdsat and the gain to 51.7 dB, because the tail rises with the input while the
  folding node cannot rise above vdd less the source's Vsd. The range therefore needs a CM cancellation
  on C1 in the frontend, which is not built.

Stage 1 does not settle at slow with the rebiased OTA1
  Seen: ``signoff sim signoff/saichop.toml stage1_step --corner slow -j 2``. At -20 C the operating point
  failed ('timestep too small' at node vdd, as in Simulation time). At 110 C the steps were -0.106,
  +0.312 and -0.502 V and none settled within its phase, so no step near 0.4 V was found.
  Cause: not isolated. The rebiased OTA1 has 19 folding units against 30 in the tail and 4 units in the
  cascode branch, so a large step can collapse one folding node (seen in ``ota1_gain`` at slow and
  -20 C), and the pair adds 0.75 pF to each summing node. At fast the same bench
  (``--corner fast -j 2``) shows the stage too slow as well: the steps of +0.33 and -0.55 V settle in
  47.3 and 43.4 ns at -20 C and 47.3 and 44.4 ns at 110 C, against 35 ns, and no step lands near 0.4 V.
  The first cut settled in 21.3 ns at fast and -20 C.
  Fix: not done. The folding sources and the cascode branch need more current than the tail's half
  (at the cost of the gain, since ro falls with it), or the output CM raised as proposed under Open
  limits so that the NMOS side has headroom at a higher current.

Benches
-------

A frozen switched-capacitor phase has no operating point
  Seen: ``loops`` and ``noise`` with a phase held static, outputs at 1.01 V.
  Cause: with the switches frozen, the summing nodes and the CMFB control node have no DC path.
  Fix: the AC benches bias those nodes through 1 MH or larger inductors, open above a few hertz, so they
  set only the operating point.

Settling read from the last sample
  Seen: a test of the settling search with a signal that still moved at the end of the window.
  Cause: the last sample was taken as the final value, so the signal always ended inside its band.
  Fix: the final value is the mean of the last 2 ns, and a signal that leaves the band inside that tail
  reads as not settled (``tests/test_measure.py``).

Loop gain read on a lumped network
  Seen: ``loops`` at typ gave 112 degrees for OTA1's differential loop with lumped capacitors and rppd
  resistors standing in for the switches, and 89 degrees with the real stage cells.
  Cause: the resistors in series with C1 and C3 made a zero that added phase lead, and the real cells
  load the outputs and summing nodes more.
  Fix: the bench uses the real frontend, capacitor arrays, OTAs and comparator with the gates held for T.

Staircase with the wrong decision phase
  Seen: ``ota1_gain`` at typ, steps of 0.3 V that clipped at +-1.1 V after four cycles.
  Cause: the bench's decision sequence was in phase with the chop state, so each transfer added
  a1 (u + 0.6 V) instead of a1 (u - 0.6 V).
  Fix: the decision sequence starts one cycle later (``qdelay``). The measurement failed with a clear
  message on the clipped staircase rather than report a gain.

Operating point lost at reltol 1e-6
  Seen: ``ota1_gain`` at typ, 'timestep too small' in the operating point.
  Cause: the tolerance asked for was tighter than the PSP models converge to from gmin stepping.
  Fix: reltol 1e-5 and vntol 10 nV, which still resolve a summing-node error of a few hundred microvolts.

Noise
-----

OTA1 noise over its budget
  Seen: ``noise`` at typ and 110 C, ``ota1_uvrms`` 202 uVrms against the 55 uVrms budget, so
  ``inband_uvrms`` is 232 uVrms against the row's 150 uVrms.
  Cause: the sample at the end of S dominates. With only C2 around it, OTA1's noise bandwidth in S is
  wide, and its weight 2(C2+Cp)/C1 is about as large as the weight of the T sample.
  Fix: not done in this cut. OTA1 needs a narrower bandwidth in S or a lower input noise density.
  Note that the bench counts switch and reference noise in each network as OTA noise, so the OTA figure
  is an upper bound.

Flicker counted as thermal noise
  Seen: ``noise`` at typ and 110 C on the first cut. Of the power that the bench integrated from 1 kHz
  to 10 GHz, 24% (S) and 31% (T) lay below 1 MHz, where OTA flicker noise dominates. The chopper moves
  that part out of the band.
  Cause: the sum integrated each network's whole output density.
  Fix: ``scripts/noise_sum.py`` holds the density below 1 MHz at its value at 1 MHz and prints the share
  it left out and each phase's share of OTA1 noise (``tests/test_noise_sum.py``). The bench itself is
  unchanged: it still integrates the outputs rather than the sampled voltages across C3 and at the C1
  and C3 right plates, and its ties still take fixed levels rather than levels from a transient at the
  end of each phase.

Simulation time
---------------

The whole modulator runs too slowly for its CPU budget
  Seen: a 2 us slice of the modulator at typ took 203 CPU-seconds at reltol 1e-4, so one 16 us
  ``dc_transfer`` run would take about 27 CPU-minutes.
  Cause: about 440 PSP transistors, half of them in the clock generator, with about 170 time points a
  cycle around the clock edges. Device evaluation is 85% of the time.
  Fix: ``dc_transfer`` runs at reltol 3e-4 and trtol 20 with a relaxed abstol and vntol (next entry), and
  saves only the nodes that its measures read. The bench still misses the 8 CPU-minute budget, which stands
  in ``signoff/pending`` with its measured figure.

Newton stalls at vdd in long runs
  Seen: ``dc_transfer`` at typ with reltol 1e-3, 'Timestep too small ... trouble with node vdd' at times
  from 0.7 to 10 us, in different runs at different times, with 0.5 ohm or 1 mohm of supply resistance
  and with or without 1 nF of board decoupling.
  Cause: not isolated. In the same runs some clock-generator nodes overshoot the rails by up to 0.29 V
  (weak delay stages kicked by the gates that they drive), which forward-biases junctions.
  Fix: reltol 3e-4 with abstol 100 pA and vntol 10 uV ran through every test run made with the first clock
  generator (4 us slices with one line held at each end, and the three 16 us runs at typ), which gave
  -0.4973, 0 and +0.4973 FS, 0.27% FS worst (``signoff sim signoff/saichop.toml dc_transfer --corner typ``).
  With the second clock generator CI gives -0.4969, 0 and +0.4974 FS, but the stalls came back in other
  benches (next entry).

Operating point lost in some runs
  Seen: the CI run of ``signoff run signoff/saichop.toml`` with the second clock generator: 8 of 30 pole
  samples at typ stopped with 'Timestep too small' at node vdd, most pole samples and two of the three
  ``dc_transfer`` runs at slow failed their operating point, and ``ota1_gain`` and ``clock_order`` needed
  ngspice's transient fallback for theirs. A scratch operating point of one failing pole sample converged
  directly with the first clock generator and needed the fallback with the second one.
  Cause: not isolated.
  Fix: not done in this cut. The affected rows stand in ``signoff/pending`` under ``convergence``.

Open limits
-----------

Rows of the specification that the first cut misses at typ, with each attempt made so far. Rows missed only
at the slow or fast corner are listed in ``signoff/pending`` and were not chased in this cut.

In-band noise (row 5, at most 150 uVrms at 110 C)
  Attempt 1: the first-cut OTA1 (gm 3.0 mS, 0.64 mW) with C1 0.75 pF and C3 5 pF gives 232 uVrms at typ and
  110 C. The kT/C part is 82 uVrms as budgeted; OTA1's part is 202 uVrms, dominated by its sample at the end
  of S.

  Attempt 2: the rebiased OTA1 (see OTAs) with the density below 1 MHz held at its white floor in the
  sum. ``signoff sim signoff/saichop.toml noise --corner CORNER -j 1`` at 110 C gives 209.5 uVrms at typ,
  209.2 uVrms at slow and 213.5 uVrms at fast. OTA1's part is 182 to 184 uVrms, 76% of it from the end
  of S at typ. The flicker floor removed 22 to 25% of stage 1's output power. The bench still
  integrates the stage outputs with fixed ties, and none of the noise levers (a hold capacitor on the
  outputs in S, a lower excess-noise factor, larger capacitors) has been tried yet.

OTA1 DC gain (row 1, at least 60 dB over +-0.3 V)
  Attempt 1: the input-cascoded folded cascode gives 63.4 dB at typ and -20 C but 42.5 dB at typ and 110 C
  in ``ota1_gain``.

  Attempt 2: no input cascode, the pair at 160/1 um, every cascode biased from a replica at its own
  density, sinks and NMOS cascodes in weak inversion (see OTAs). A DC sweep of OTA1 alone with ideal bias
  currents (scratch deck) gave 60.8 to 69.1 dB at the +-0.3 V edges over typ, slow and fast at -20 and
  110 C. The staircase of ``signoff sim signoff/saichop.toml ota1_gain --corner CORNER -j 2`` reads
  lower, because its lowest step reaches out to +-0.39 V, where the low output sits at 0.30 V:

  ======  ============================  ============================
  corner  -20 C: min_db, sat_margin_mv  110 C: min_db, sat_margin_mv
  ======  ============================  ============================
  typ     47.0 dB, +23.2 mV             53.2 dB, -7.6 mV
  slow    no value, +9.7 mV             no value, -21.7 mV
  fast    no value, +17.1 mV             no value, -12.5 mV
  ======  ============================  ============================

  At slow and -20 C the staircase breaks after the step from +0.25 to -0.31 V: the summing-node error
  jumps to 24 mV because the folding node on one side collapses while the stage slews (the folding
  sources carry 19 units against 30 in the tail). At slow and 110 C the error stops falling beyond
  -0.39 V. At fast the first two settled outputs still carry the start transient (2.4 mV of error), and
  after them the error holds about 170 uV more on the positive side than on the negative one, so the
  step across zero does not fall; within each side the slope gives 65 to 67 dB at -20 C. The cause of
  that offset between the sides is not isolated. The slow values of sat_margin_mv come from the post run
  again on the same run folders after it was changed to print the margin ahead of the gain.

  What is left to try: a stage 1 output CM of 0.54 V instead of 0.5 V (five CMFB reference units,
  two on vrefp), which moves 50 mV of headroom from the PMOS side, where MPC keeps more than 100 mV, to
  the NMOS side; folding sources above the tail current so that the folding node cannot collapse while
  slewing.

Stage 1 settling (row 2, at most 35 ns after a 0.4 V step, slow and fast at -20 and 110 C)
  Attempt 1: the first-cut OTA1 gives 41.9 ns at slow and -20 C, no settling at slow and 110 C, and 21.3
  and 38.1 ns at fast in ``stage1_step``.

  Attempt 2: the rebiased OTA1 (see OTAs) gives no value at slow (the operating point fails at -20 C, and
  no step settles at 110 C) and 43.4 to 47.3 ns at fast, with no step near 0.4 V at either corner.
