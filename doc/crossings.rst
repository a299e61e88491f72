Crossings of the operating ranges
=================================

The sign-off corners pair slow silicon with low supply and cold, and fast silicon with high supply and
hot. The specification's ranges also allow the crossings below, which ``benches/crossings.toml`` adds as
corners beside typ, slow and fast. ``make crossings`` runs the shortest bench of each block at each of
them, outside CI, and keeps every log in ``build/crossings/``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdd and vddd
     - Temperature
     - Resistors and capacitors
   * - ``slow_hot``
     - ss
     - 1.08 V
     - 110 C
     - wcs
   * - ``fast_cold``
     - ff
     - 1.32 V
     - -20 C
     - bcs
   * - ``fast_hot_low``
     - ff
     - 1.08 V
     - 110 C
     - bcs
   * - ``fast_wcs_passives``
     - ff
     - 1.32 V
     - 110 C
     - wcs
   * - ``slow_bcs_passives``
     - ss
     - 1.08 V
     - -20 C
     - bcs

The benches are ``ron_sweep`` (frontend and switches), ``startup`` (bias), ``clock_order`` (clock
generator and comparator in the running modulator), ``stage1_step`` (stage 1, at -20 and 110 C as its row
asks) and ``loops`` (both OTAs), and ``pole`` with 5 mismatch samples at ``slow_hot``. At the two
crossings of 1.08 V and 110 C, where OTA1's input pair has the least headroom, the target also runs
``dc_transfer`` (the whole modulator, with the +-0.5 inputs at both ends of the input CM range) and
``ota1_gain``.

Results
-------

The figures below come from several runs on the development machine. Each figure is from the schematic,
with saichop_sc1 extracted from its layout where the bench contains stage 1. The command of each line is
``signoff sim benches/crossings.toml BENCH --corner CROSSING``, and the last paragraphs of this section
say which run made which lines.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Figures
     - Rows
   * - ``slow_hot``
     - ``ron_sweep``
     - input path 254 ohm, C3 switch 172 ohm, summing-node switch 253 ohm
     - no row
   * - ``slow_hot``
     - ``startup``
     - settled 0 us after both ramps, start-up leak 0.0091%
     - met
   * - ``slow_hot``
     - ``clock_order``
     - S/T non-overlap 2.86 ns, Sd/Td gap 1.90 ns, chop state margin 0.69 ns, strobe margin 3.19 ns
     - met
   * - ``slow_hot``
     - ``stage1_step``
     - 0.40 V step in 33.4 ns at -20 C and 40.6 ns at 110 C (the -0.65 V step in 36.9 and 44.4 ns)
     - ``stage1_settling`` missed at 110 C, as at slow
   * - ``slow_hot``
     - ``dc_transfer``
     - outputs -0.4787, 0 and +0.4875 FS, 2.13% FS; model agreement 1.04% FS
     - ``function`` missed
   * - ``slow_hot``
     - ``ota1_gain``
     - 60.8 dB at -20 C and 48.7 dB at 110 C
     - ``ota1_dc_gain`` missed at 110 C
   * - ``slow_hot``
     - ``loops``
     - OTA1 84.8 deg differential and 105.2 deg CM, OTA2 83.9 and 83.7 deg, output CMs 0.540 and 0.600 V
     - met
   * - ``fast_cold``
     - ``ron_sweep``
     - input path 73 ohm, C3 switch 50 ohm, summing-node switch 73 ohm
     - no row
   * - ``fast_cold``
     - ``startup``
     - settled 0 us after both ramps, start-up leak 0.00077%
     - met
   * - ``fast_cold``
     - ``clock_order``
     - S/T non-overlap 1.09 ns, Sd/Td gap 0.71 ns, chop state margin 0.20 ns, strobe margin 1.16 ns
     - met
   * - ``fast_cold``
     - ``stage1_step``
     - 0.40 V step in 17.6 ns at -20 C and 19.9 ns at 110 C (the -0.66 V step in 20.0 and 20.6 ns)
     - met
   * - ``fast_cold``
     - ``loops``
     - OTA1 81.4 deg differential and 102.0 deg CM, OTA2 81.5 and 81.5 deg, output CMs 0.540 and 0.600 V
     - met
   * - ``fast_hot_low``
     - ``ron_sweep``
     - input path 142 ohm, C3 switch 96 ohm, summing-node switch 142 ohm
     - no row
   * - ``fast_hot_low``
     - ``startup``
     - settled 0 us after both ramps, start-up leak 0.106%
     - met
   * - ``fast_hot_low``
     - ``clock_order``
     - S/T non-overlap 1.55 ns, Sd/Td gap 1.02 ns, chop state margin 0.32 ns, strobe margin 1.70 ns
     - met
   * - ``fast_hot_low``
     - ``stage1_step``
     - 0.40 V step in 19.3 ns at -20 C, 0.36 V step in 30.5 ns at 110 C (the largest steps, -0.66 and -0.58 V, in 25.3 and 28.6 ns)
     - met
   * - ``fast_hot_low``
     - ``dc_transfer``
     - outputs -0.4117, 0 and +0.4674 FS, 8.83% FS; the bench then stops on the model's noise extraction
     - ``function`` missed (no row value)
   * - ``fast_hot_low``
     - ``ota1_gain``
     - 60.2 dB at -20 C and 34.7 dB at 110 C
     - ``ota1_dc_gain`` missed at 110 C
   * - ``fast_hot_low``
     - ``loops``
     - OTA1 86.5 deg differential and 102.8 deg CM, OTA2 84.4 and 82.3 deg, output CMs 0.540 and 0.600 V
     - met
   * - ``fast_wcs_passives``
     - ``ron_sweep``
     - input path 100 ohm, C3 switch 68 ohm, summing-node switch 100 ohm
     - no row
   * - ``fast_wcs_passives``
     - ``startup``
     - settled 0 us after both ramps, start-up leak 0.164%
     - met
   * - ``fast_wcs_passives``
     - ``clock_order``
     - S/T non-overlap 1.36 ns, Sd/Td gap 0.87 ns, chop state margin 0.25 ns, strobe margin 1.41 ns
     - met
   * - ``fast_wcs_passives``
     - ``stage1_step``
     - 0.40 V step in 25.3 ns at -20 C and 27.4 ns at 110 C (the -0.66 V step in 22.3 and 29.3 ns)
     - met
   * - ``fast_wcs_passives``
     - ``loops``
     - OTA1 82.8 deg differential and 103.8 deg CM, OTA2 83.3 and 82.3 deg, output CMs 0.540 and 0.600 V
     - met
   * - ``slow_bcs_passives``
     - ``ron_sweep``
     - input path 354 ohm, C3 switch 237 ohm, summing-node switch 354 ohm
     - no row
   * - ``slow_bcs_passives``
     - ``startup``
     - settled 0 us after both ramps, start-up leak 0.0000097%
     - met
   * - ``slow_bcs_passives``
     - ``clock_order``
     - S/T non-overlap 2.58 ns, Sd/Td gap 1.78 ns, chop state margin 0.59 ns, strobe margin 3.01 ns
     - met
   * - ``slow_bcs_passives``
     - ``stage1_step``
     - 0.40 V step in 23.0 ns at -20 C and 34.7 ns at 110 C (the -0.66 and -0.65 V steps in 25.9 and 37.6 ns)
     - met, 0.3 ns under the limit at 110 C
   * - ``slow_bcs_passives``
     - ``loops``
     - OTA1 84.5 deg differential and 108.0 deg CM, OTA2 82.6 and 83.4 deg, output CMs 0.540 and 0.600 V
     - met
   * - ``slow_hot``
     - ``pole``
     - 5 samples, stage 1 pole error 0.92 to 1.13% (mean plus 3 sigma 1.30%), stage 2 0.25 to 0.54% (0.71%)
     - ``stage1_pole_error`` missed

The ``ron_sweep``, ``startup`` and ``clock_order`` lines down to ``startup`` at ``fast_cold`` come from a
first ``make crossings`` run, which was stopped during ``clock_order`` at ``fast_cold``. The rest of those
three benches come from ``make crossings CROSSINGS="fast_cold fast_hot_low fast_wcs_passives
slow_bcs_passives" CROSSING_BENCHES="ron_sweep startup clock_order"`` on 2026-12-21, after
``clock_order`` moved to a 0.2 ns maximum step and the array to its merged extraction.

The ``pole`` line comes from the OTA1 of attempt 7 with the nine-state ring, ``signoff sim
benches/crossings.toml pole --corner slow_hot --samples 5 -j 2 --out build/crossings/pole-slow_hot`` on
2026-12-21. Stage 1 misses its row there as it does at typ, slow and fast (``signoff/pending``,
``stage1_pole_error``).

The ``stage1_step`` and ``loops`` lines at every crossing come from the OTA1 of attempt 7 (Design notes,
Open limits), run on 2026-12-21 one at a time with ``signoff sim benches/crossings.toml BENCH --corner
CROSSING -j 2 --out build/crossings/BENCH-CROSSING``. They replace the ``slow_hot`` lines of the first
run, which were made on the first-cut OTA1 (41.5 and 47.2 ns, and an OTA1 output CM of 0.500 V).

The ``dc_transfer`` and ``ota1_gain`` lines come from ``signoff sim benches/crossings.toml BENCH --corner
CROSSING`` on 2026-12-22, on the OTA1 of attempt 7 with stage 1 extracted. Both crossings miss the function
row, because OTA1's input pair is in triode when the summing-node CM reaches 1.05 V at x = -0.5 (Design
notes, Input pair in triode at 1.08 V and 110 C). At ``fast_hot_low`` ``dc_transfer`` prints its
transistor outputs and then exits with an error, because the model's noise extraction there finds the
S-phase density of stage 1 3.6 times higher at 1 kHz than at 1 MHz and refuses to sum it, so the row gets
no value from the bench. The OTA1 of attempt 8, without the input cascode, gave 1.86% and 1.18% FS at the
two crossings, but was not kept (Design notes, Open limits). Both cases are listed in ``signoff/pending``.

The settling row names its two temperatures, so ``stage1_step`` runs at -20 and 110 C at every crossing
and only the process, supply and passives of the crossing apply. Its figures at ``slow_hot`` and
``fast_cold`` are therefore those of the slow and fast sign-off corners. The only miss is at ``slow_hot``
and 110 C, 40.6 ns against 35 ns, with the cause of the miss at slow (Design notes, Open limits, stage 1
settling). ``slow_bcs_passives`` meets the row with 0.3 ns to spare at 110 C, and its -0.65 V step,
which the row does not judge, takes 37.6 ns there. At ``fast_hot_low`` and 110 C the step nearest 0.4 V
is 0.36 V, inside the 0.05 V that the measurement accepts. ``loops`` meets both margins of both OTAs at
every crossing, and holds OTA1's output CM at 0.540 V.
