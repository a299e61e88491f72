saichop datasheet
=================

saichop is a second-order, 1-bit, fully differential switched-capacitor delta-sigma ADC on IHP SG13G2 for
on-die telemetry (thermal-diode and rail-droop sense lines). It samples at 10 MHz, converts a 156.25 kHz band
(an oversampling ratio of 32), and gives a 17-bit signed result at 312.5 kHz from its sinc3 decimator.

How it works
------------

The input is chopped by (-1)^n at the sampling rate, so a DC input reaches the loop at fs/2. Each of the two
integrators is a resonator, -z^-1/(1+z^-1), built as a switched-capacitor integrator with an extra feedback
capacitor C3 twice its integrating capacitor C2. The loop's noise transfer function is (1+z^-1)^2, whose zeros
sit at fs/2 where the chopped signal is. The bitstream is chopped back by the same sequence, so the signal
returns to DC while OTA offset and flicker noise, which never passed the input chopper, move to fs/2. The
sinc3 decimator by 32 has a zero there.

The modulator contains a chopping and sampling network of transmission gates with the stage 1 DAC gates, two
resonator stages (each a fully differential folded-cascode OTA with switched-capacitor CMFB), a StrongARM
comparator, a non-overlapping clock generator with the chop state and the pin registers, and a constant-gm
bias with its start-up. The chop-back and the sinc3 decimator are synthesisable SystemVerilog
(``rtl/saichop_decimator.sv``).

The loop is scaled for a full scale of +-0.6 V differential (vrefp - vrefn), with a1 = C1/C2 = 0.3 in stage 1
and b2 = 5/12, a2 = 1/4 in stage 2. A -6 dBFS sine swings stage 1 to about +-0.49 V and stage 2 to about
+-0.31 V differential.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd
     - supply
     - analog supply, 1.08 to 1.32 V (OTAs, bias, switches)
   * - vddd
     - supply
     - clock generator and comparator supply, equal to vdd
   * - vss
     - supply
     - ground
   * - vinp, vinn
     - analog in
     - differential input, x = (vinp - vinn) / 0.6 V
   * - vrefp, vrefn
     - analog in
     - references, 0.9 V and 0.3 V. vrefp is also the OTA input CM
   * - clk
     - in
     - 10 MHz sampling clock. S (sample) while high, T (transfer) while low
   * - rst
     - in
     - active high, synchronous to clk. Clears both resonators and sets the chop state
   * - bit
     - out
     - decision, launched at the clk rise and held to the next rise
   * - chop
     - out
     - chop state of the S phase that begins at the same clk rise

The decimator takes bit and chop on ``bit_in`` and ``chop_in`` and samples them at the fall of clk, half a
period from either edge.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - in
     - the modulator's clk
   * - rst_n
     - in
     - synchronous, active low
   * - bit_in, chop_in
     - in
     - the modulator's bit and chop pins
   * - out[16:0]
     - out
     - signed sinc3 output, 32768 for x = +1
   * - out_valid
     - out
     - high for one cycle with each new output, every 32 cycles

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - vdd, vddd
     - 1.08
     - 1.20
     - 1.32
     - V
   * - Temperature
     - -20
     - 27
     - 110
     - C
   * - clk frequency
     -
     - 10
     -
     - MHz
   * - vrefp
     -
     - 0.9
     -
     - V
   * - vrefn
     -
     - 0.3
     -
     - V
   * - Input, either line
     - 0.3
     -
     - 0.9
     - V
   * - Input CM (one line held at 0.6 V)
     - 0.45
     - 0.6
     - 0.75
     - V

The benches drive clk and rst through 50 ohm with 200 ps edges, each reference through 100 ohm, each input
line through 200 ohm, and each supply through 0.5 ohm with 1 nF of board decoupling. The signoff corners are
typ (tt, 1.20 V, 27 C), slow (ss, 1.08 V, -20 C, worst-case passives) and fast (ff, 1.32 V, 110 C, best-case
passives). The crossings of these ranges are recorded in ``doc/crossings.rst``.

The DC transfer holds its 2% FS only where the low supply and the high temperature do not meet. At 1.08 V
and 110 C it fails: the fourth sinc3 output at x = -0.5 and +0.5 reads -0.4117 and +0.4674 FS with
fast transistors (8.8% FS) and -0.4787 and +0.4875 FS with slow ones (2.1% FS), with stage 1 extracted
(``dc_transfer`` at the ``fast_hot_low`` and ``slow_hot`` crossings of ``make crossings``, run on 2026-12-22
at the circuit of commit 2bfb601), because OTA1's input pair leaves saturation when the input CM is at
0.45 V. Run at 110 C only with vdd at 1.32 V, the fast corner,
where the transfer is signed off. The supply between 1.08 and 1.32 V at 110 C has not been measured.

Input range
-----------

The sense lines move one at a time. Hold one line at 0.6 V and move the other from 0.3 V to 0.9 V, which
gives x from -0.5 to +0.5 at an input CM of 0.45 to 0.75 V. The DC transfer is signed off that way, so its
+-0.5 inputs sit at both ends of that CM range. Larger inputs are not signed off on transistors. The model
stays stable at a DC input of 0.8 (below).

Reset and start-up
------------------

After the supply is up, hold rst high for at least 32 clk cycles and hold the decimator's rst_n low over the
same cycles. The bias is within 5% of its final current by the end of a 1 us or a 100 us supply ramp
(``startup``), and the 32 cycles let the CMFB hold capacitors settle. Preambles of 8, 32 and 64 cycles gave
sinc3 outputs within 0.1% FS of each other at typ (design notes, Reset preamble length). rst shorts each stage's outputs together and its summing nodes together, so the
resonator states clear without moving any CM, and it sets the chop state.

Release rst and rst_n together. The decimator gives an output every 32 cycles from the release. The third
output, 96 cycles after the release, is the first that weighs all 94 decisions. The first two are partial
sums and must be discarded.

Gain error
----------

The DC transfer at x = +-0.5 reads about 1.7% low at typ. It is a gain error, not scatter. The chopped input
sits at the resonators' pole, where their finite Q sets the loop gain, so the pole error of each stage (about
1% in stage 1 and 0.6% in stage 2) lowers the gain. The model carries the pole errors and shows the same
error.

Performance
-----------

Every figure below is from the clean-clone CI run at commit c5651d5 (``.ci/run``, 2026-12-24), at the three
signoff corners. "Extracted" means that stage 1 (saichop_sc1 and saichop_ota1) is simulated from its
Magic extraction and the other cells from their schematics, "schematic" that the bench holds no drawn
cell, and "model" that the figure comes from the real-number model, whose parameters are extracted at the
same corner from block simulations with stage 1 extracted. A figure in bold misses the specification and is
listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - typ
     - slow
     - fast
     - Source
   * - DC transfer error at x = -0.5, 0, +0.5 (the fourth sinc3 output, 128 cycles after the release)
     - 1% FS at typ, 2% FS
     - 0.92% FS
     - 0.78% FS
     - 1.03% FS
     - extracted
   * - Agreement of that output, model against transistors
     - 2% FS
     - 0.10% FS
     - 0.47% FS
     - 0.20% FS
     - model, extracted
   * - SNDR, -6 dBFS at 15 kHz, 2^18 samples
     - 54 dB
     - 54.09 dB
     - **53.84 dB**
     - **53.83 dB**
     - model
   * - SNDR at 1 / 50 / 100 kHz, -6 dBFS, 2^16 samples
     -
     - 54.2 / 53.8 / 54.3 dB
     - 53.8 / 53.5 / 54.1 dB
     - 54.0 / 53.4 / 54.1 dB
     - model
   * - In-band input-referred thermal noise at 110 C
     - 150 uVrms
     - 133.3 uVrms
     - 129.4 uVrms
     - 141.1 uVrms
     - extracted, estimate from .noise and kT/C
   * - Power, references included
     - 1.2 mW at typ
     - 1.05 mW
     - 0.62 mW
     - 1.94 mW
     - extracted
   * - OTA1 DC gain over +-0.3 V, -20 C / 110 C
     - 60 dB
     - 60.4 / **53.8** dB
     - 60.8 / **48.7** dB
     - 60.5 / **55.0** dB
     - extracted
   * - Stage 1 settling after a 0.4 V step, -20 C / 110 C
     - 35 ns
     - 16.4 / 27.1 ns
     - 31.5 / **41.2** ns
     - 17.6 / 20.3 ns
     - extracted
   * - Stage 1 pole error, mean + 3 sigma of 30 samples
     - 1%
     - **1.16%**
     - **1.07%**
     - **1.28%**
     - extracted
   * - Stage 2 pole error, mean + 3 sigma of 30 samples
     - 1%
     - 0.64%
     - 0.62%
     - 0.75%
     - extracted
   * - OTA1 / OTA2 differential phase margin
     - 60 deg
     - 83.2 / 82.6 deg
     - 85.7 / 84.1 deg
     - 80.5 / 81.8 deg
     - extracted
   * - OTA1 / OTA2 CM phase margin
     - 45 deg
     - 108.9 / 82.7 deg
     - 110.9 / 84.2 deg
     - 108.6 / 81.8 deg
     - extracted
   * - Bias start-up after 1 us and 100 us supply ramps
     - 10 us
     - 0 us
     - 0 us
     - 0 us
     - schematic
   * - Decimator slack at 10 MHz, slow and fast, 5% derate (setup / hold)
     - 0 ns
     - 23.14 / 0.17 ns
     -
     -
     - routed netlist

Power at slow and fast is printed by the same bench and is not a limit. The DC 0.8 stretch test of the model
reads 0 at every corner. The sinc3 output is 1.70, 1.34 and 1.99% FS from 0.8 at typ, slow and fast (at most
1% allowed), the same gain error as at x = +-0.5, and at slow stage 2 reaches its rail (0.449 V). At typ and
fast both states stay well inside their rails.

SNDR against tone frequency and amplitude
-----------------------------------------

``make model-sweep`` runs the model at typ with 2^16 samples a point and records every point in
``doc/model_sweep.csv``. In the recorded sweep (the tree of the CI run above, with the model's parameters
extracted at typ) the model reads 53.8 to 54.6 dB at -6 dBFS from 1 to 150 kHz, stays within 3.2 dB of the
ideal loop from -60 to -6 dBFS, and overloads at 0 dBFS (35.8 dB). A 2^16-sample point scatters by about
1 dB with the tone and the seed. The -6 dBFS spectrum below shows the tone at 15 kHz, the flat in-band floor
and the second-order shaping that rises towards fs/2.

.. image:: saichop_spectrum.png

.. image:: saichop_sndr_amplitude.png

Stage 1 step
------------

The plot shows stage 1's differential output at typ on the bench of ``signoff/saichop_stage1.toml``, with
both stage 1 cells from Magic's extraction. The decisions 1, 0, 1 step the output by -0.13, +0.40 and
-0.66 V, and the 0.4 V step settles to 0.1% in 25.9 ns.

.. image:: saichop_stage1_step.png

Layout
------

Stage 1 is drawn in Magic: the capacitor array with its switches (66 units of 250 fF in common centroid
inside a ring of dummies) and OTA1. Both pass DRC and LVS in ``signoff/saichop_stage1.toml``.

.. image:: saichop_sc1_layout.png

.. image:: saichop_ota1_layout.png

Power by block
--------------

The split below is from one scratch run at typ (x = 0, 8 reset cycles, supply currents averaged over 1.6 us
of conversion), with stage 1 from its extracted layout and the other cells from their schematics, and with a
0 V probe in the supply of each block. Its total, 1.055 mW, equals the ``dc_transfer`` figure at typ.

.. list-table::
   :header-rows: 1

   * - Block
     - Supply
     - Power at typ (mW)
   * - stage 1 (OTA1, its CMFB, the array and the input gates)
     - vdd
     - 0.771
   * - stage 2 (OTA2, its CMFB and switches)
     - vdd
     - 0.129
   * - bias and vcm divider
     - vdd
     - 0.048
   * - clock generator
     - vddd
     - 0.095
   * - comparator
     - vddd
     - 0.001
   * - vrefp (9.5 uA delivered)
     - reference
     - 0.009
   * - vrefn (8.9 uA absorbed)
     - reference
     - 0.003
