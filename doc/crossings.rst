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
asks) and ``loops`` (both OTAs), and ``pole`` with 5 mismatch samples at ``slow_hot``.

Results
-------

The figures below come from two ``make crossings`` runs on the development machine. The first was stopped
during ``clock_order`` at ``fast_cold`` to free the machine for CI, and the second ran the rest of the
shortest benches that do not hold OTA1, whose redesign was under way. Each figure is from the schematic, with saichop_sc1 extracted from its layout where the
bench contains stage 1. The command of each line is ``signoff sim benches/crossings.toml BENCH --corner
CROSSING``.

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
     - 41.5 ns at -20 C and 47.2 ns at 110 C
     - ``stage1_settling`` missed, as at slow
   * - ``slow_hot``
     - ``loops``
     - OTA1 89.7 deg differential and 94.8 deg CM, OTA2 84.9 and 89.0 deg, output CMs 0.500 and 0.600 V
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
   * - ``slow_hot``
     - ``pole``
     - 5 samples, stage 1 pole error 1.91 to 2.40% (mean plus 3 sigma 2.74%), stage 2 0.41 to 0.74% (0.94%)
     - ``stage1_pole_error`` missed

The rows down to ``startup`` at ``fast_cold`` come from that first run. The rest come from ``make crossings CROSSINGS="fast_cold fast_hot_low fast_wcs_passives slow_bcs_passives"
CROSSING_BENCHES="ron_sweep startup clock_order"`` on 2026-12-21, after ``clock_order`` moved to a 0.2 ns
maximum step and the array to its merged extraction, and the same run's ``pole`` part at ``slow_hot``.
The pole figures are from the first-cut OTA1, whose gain falls when hot (``signoff/pending``,
``stage1_pole_error``).

Not run yet: ``stage1_step`` and ``loops`` at ``fast_cold``, ``fast_hot_low``, ``fast_wcs_passives`` and
``slow_bcs_passives``. Stage 1's miss at ``slow_hot`` has the cause of its miss at slow (``signoff/pending``,
``stage1_settling``).
