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

Only part of the sweep has been run. The figures below come from one ``make crossings`` run on the
development machine on 2026-12-21, which was stopped during ``clock_order`` at ``fast_cold`` to free the
machine for CI. Each figure is from the schematic, with saichop_sc1 extracted from its layout where the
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

Not run yet: ``clock_order``, ``stage1_step`` and ``loops`` at ``fast_cold``, every bench at
``fast_hot_low``, ``fast_wcs_passives`` and ``slow_bcs_passives``, and ``pole`` at ``slow_hot``. Stage 1's
miss at ``slow_hot`` has the cause of its miss at slow (``signoff/pending``, ``stage1_settling``).
