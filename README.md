# saichop

saichop is a second-order, 1-bit, fully differential switched-capacitor delta-sigma modulator on IHP SG13G2,
built as the telemetry ADC of an inference accelerator. It samples at 10 MHz with an oversampling ratio of 32
(a 156.25 kHz band), runs from 1.08 to 1.32 V over -20 to 110 C, and takes its references of 0.3 V and 0.9 V
from outside. The input is chopped by (-1)^n, each integrator is the resonator -z^-1/(1+z^-1), and the
bitstream is chopped back before a sinc3 decimator by 32, so OTA offset and flicker noise end at fs/2, where
the sinc3 has a zero. This is the high-pass technique of Van Tam Nguyen's thesis "High-Pass Sigma-Delta
Modulator and its Application to the Time-Interleaved Sigma-Delta Converter" (Telecom ParisTech, 2004,
translated title), Chapter 3.

```
 vinp/vinn --> frontend --> stage 1 --x--> stage 2 --x--> comparator --> bit, chop --> decimator (SV)
              chop+sample    OTA1+CMFB      OTA2+CMFB      StrongARM                   chop-back, sinc3 /32
              DAC gates      C1 C2 C3       C1b Cdb C2b C3b      |
 clk, rst --> clock generator: S Sd T Td, SR latch, chop state, strobe, DAC gating <-- q, qb
 vrefp, vrefn --> DAC, CMFB, OTA input CM (vrefp), vcm divider      bias: constant-gm with start-up
 x: differential pair crossed, so each + form resonator closes a stable loop
```

Every analog block is a transistor-level xschem schematic in `xschem/`, on the kit's sg13_lv MOS, cap_cmim
and rppd. The stages and the modulator are SPICE in `spice/`, and the decimator is SystemVerilog in `rtl/`.
Stage 1's capacitor array and switches (saichop_sc1) are drawn in Magic by `layout/saichop_sc1.tcl`: 66 units
of 250 fF in common centroid inside a ring of dummies, with the switches below them. OTA1 is not drawn yet.

![saichop_sc1 layout](doc/saichop_sc1_layout.png)

## Input range

The inputs are sense lines that move one at a time. Hold one line at 0.6 V and move the other from 0.3 V to
0.9 V, which gives a differential input of -0.5 to +0.5 of the reference (0.6 V full scale) at an input CM
of 0.45 to 0.75 V. The sign-off runs the DC transfer that way, so its +-0.5 inputs sit at both ends of that
CM range.

## Results

All figures are from the schematic, since no block is drawn yet. They come from a run of `.ci/run` (the
whole `signoff run signoff/saichop.toml`) in a clean clone on the development machine on 2026-12-20, with
the design of this commit, and a second such run gave the same figures. Its verdict was SIGNOFF OPEN. The
limits are the specification's, and the rows marked as project rows are checks that the project added.

| row | limit | typ | slow | fast | status |
|---|---|---|---|---|---|
| function_typical: sinc3 error at DC -0.5, 0, +0.5 | at most 1% FS at typ | 0.31% FS | | | met |
| function: the same at every corner | at most 2% FS | 0.31% FS | no value (operating point failed) | 1.62% FS | open |
| power, references included | at most 1.2 mW at typ (stretch 0.8) | 0.87 mW | | | met (stretch missed) |
| OTA1 DC gain over +-0.3 V, -20 C / 110 C | at least 60 dB | 63.4 / 42.5 dB | no value | 62.2 / 43.1 dB | open |
| stage 1 settling after 0.4 V, -20 C / 110 C | at most 35 ns | 29.8 / 31.5 ns | 41.9 ns / not settled | 21.3 / 38.1 ns | open |
| stage 1 pole error, mean + 3 sigma | within +-1% | 1.66% | 1.41% | 3.82% | open |
| stage 2 pole error, mean + 3 sigma | within +-1% | 1.46% | 8.5% | 4.69% | open |
| in-band noise at 110 C | at most 150 uVrms | 232 uVrms | 228 uVrms | 254 uVrms | open |
| OTA1 / OTA2 differential phase margin | at least 60 deg | 88.8 / 87.1 deg | no value | 87.5 / 87.5 deg | open at slow |
| OTA1 / OTA2 CM phase margin | at least 45 deg | 95.2 / 90.1 deg | no value | 99.6 / 88.0 deg | open at slow |
| bias start-up, fast and slow ramps | at most 10 us | 0 us | 0 us | 0 us | met |
| S/T non-overlap (project row) | at least 0.5 ns | 1.67 ns | 2.86 ns | 1.22 ns | met |
| Sd/Td gap (project row) | at least 0.2 ns | 1.11 ns | 1.95 ns | 0.78 ns | met |
| chop state margin to the input gates (project row) | at least 0.1 ns | 0.33 ns | 0.64 ns | 0.20 ns | met |
| stage 2 summing-node CM after 30 cycles (project row) | within 50 mV of 0.9 V | 6.5 mV | 34 mV | 0.06 mV | met |
| model SNDR, agreement, decimator bench, reset and flow | | | | | not built |

Pole errors are taken over the mismatch samples that ran (22 of 30 at typ and 16 of 30 at slow); the others
stopped in ngspice. The first complete sinc3 outputs at typ were -0.4969, 0 and +0.4974 FS.

Rows not met, and every part of the specification that is not built yet, are listed with their reasons in
`signoff/pending`, which CI prints.

## Running it

You need `signoff`, the project's sign-off command, which is installed on the design machines. Its last
line is the verdict, and only SIGNOFF PASS is signed off. The other tools are ngspice, xschem, Magic, Icarus
Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with NumPy and pytest, and for `make plots` the
KLayout Python module (`$PYTHON_EXE`).

Run the modulator at typical. It prints the first complete sinc3 output at DC -0.5, 0 and +0.5 of the
reference, the transfer error and the power:

```
make sim BENCH=dc_transfer CORNER=typ
```

Run the tests of the measurement code:

```
make test
```

`make netlists` builds every leaf cell's netlist from its schematic, `make layout` draws the drawn cells into
`build/layout/` with Magic, `make sim BENCH=NAME CORNER=CORNER` runs one bench at one corner, and `make
signoff` runs the whole sign-off of `signoff/saichop.toml`. `signoff/saichop_stage1.toml` holds the drawn
stage 1 cells to DRC, LVS and the settling row with the array extracted. `make crossings` runs each block's
shortest bench at the crossings of the supply, temperature and process ranges (`benches/crossings.toml`),
outside CI, and `make plots` redraws the layout picture in `doc/`. CI (`.ci/run`) builds, runs the tests
and both sign-offs, and prints the elapsed time of every bench, the pending list and its own CPU time.

## Benchmark

One `dc_transfer` run (16.15 us of the whole modulator at typ, single thread) took about 13 CPU-minutes:
`time signoff sim signoff/saichop.toml dc_transfer --corner typ` reported 39.7 user-minutes for its three
parallel runs, with other simulations sharing the machine. The whole `.ci/run` took 41 and 44 minutes of wall
time (2467 s and 2664 s in two runs of the same design in clean clones) on this machine with 8 cores. Both
are records, not timed tests.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells, one block a file |
| `spice/` | stage 1, stage 2 and the modulator |
| `benches/` | ngspice decks, one a bench, and the decimator replay testbench |
| `scripts/` | measurement code that the benches call |
| `layout/` | Magic scripts of the drawn cells and their shared helpers |
| `tests/` | tests of the measurement code, and the planted faults in `tests/faults/` |
| `rtl/` | the chop-back and sinc3 decimator |
| `signoff/` | the configurations, the copy of the locked limits, and the pending list |
| `doc/` | the design review table and the design notes |
