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

## Results

Every figure below is from one run of `.ci/run` (`signoff run signoff/saichop.toml` and `signoff run
signoff/saichop_stage1.toml`) in a clean clone with an empty HOME and the shared lock beside it, on the
development machine on 2026-12-24 at commit c5651d5. It ended with exit 0, SIGNOFF OPEN for saichop (every
failing row is on the pending list, and the lock compares equal) and SIGNOFF PASS for saichop_stage1. The
clean-clone run at c1b7bdd, before the metal1 ties of OTA1's end dummies reached the guard ring, gave the
figures below in every row but the model SNDR, which read 54.38, 53.92 and 54.20 dB at typ, slow and fast
(the design notes, Model SNDR, say why it moved); the run at 2bfb601 gave the same worst figure in every row as c1b7bdd.
Stage 1 (saichop_sc1 and saichop_ota1) is simulated from its extracted layout, with each device's fingers
merged, and every other cell from its schematic, so the source column says "extracted stage 1" where a bench
holds stage 1, "schematic" where it does not, and "model" for the real-number model, whose parameters come
from block simulations with stage 1 extracted. The limits are the specification's, and the rows marked as
project rows are checks that the project added. The datasheet (`doc/datasheet.rst`) gives the same figures as
a user guide, with power by block and plots.

| row | limit | typ | slow | fast | source | status |
|---|---|---|---|---|---|---|
| function_typical: sinc3 error at DC -0.5, 0, +0.5 | at most 1% FS at typ | 0.92% FS | | | extracted stage 1 | met |
| function: the same at every corner | at most 2% FS | 0.92% FS | 0.78% FS | 1.03% FS | extracted stage 1 | met |
| input CM ends: +-0.5 with vinn held at 0.6 V (project row) | at most 2% FS | 0.92% FS | 0.78% FS | 1.03% FS | extracted stage 1 | met |
| sinc3 agreement, model against transistors | at most 2% FS | 0.10% FS | 0.47% FS | 0.20% FS | model, extracted stage 1 | met |
| model SNDR, -6 dBFS at 15 kHz, 2^18 samples | at least 54 dB | 54.09 dB | 53.84 dB | 53.83 dB | model | open at slow and fast |
| model stable at DC 0.8 (stretch) | 1 | 0 | 0 | 0 | model | missed (stretch) |
| power, references included | at most 1.2 mW at typ (stretch 0.8) | 1.05 mW | | | extracted stage 1 | met (stretch missed) |
| OTA1 DC gain over +-0.3 V, -20 C / 110 C | at least 60 dB | 60.4 / 53.8 dB | 60.8 / 48.7 dB | 60.5 / 55.0 dB | extracted stage 1 | open at 110 C |
| stage 1 settling after 0.4 V, -20 C / 110 C | at most 35 ns | 16.4 / 27.1 ns | 31.5 / 41.2 ns | 17.6 / 20.3 ns | extracted stage 1 | open at slow, 110 C |
| stage 1 pole error, mean + 3 sigma of 30 samples | within +-1% | 1.16% | 1.07% | 1.28% | extracted stage 1 | open |
| stage 2 pole error, mean + 3 sigma of 30 samples | within +-1% | 0.64% | 0.62% | 0.75% | extracted stage 1 | met |
| in-band noise at 110 C (estimate from .noise and kT/C) | at most 150 uVrms | 133.3 uVrms | 129.4 uVrms | 141.1 uVrms | extracted stage 1 | met |
| OTA1 / OTA2 differential phase margin | at least 60 deg | 83.2 / 82.6 deg | 85.7 / 84.1 deg | 80.5 / 81.8 deg | extracted stage 1 | met |
| OTA1 / OTA2 CM phase margin | at least 45 deg | 108.9 / 82.7 deg | 110.9 / 84.2 deg | 108.6 / 81.8 deg | extracted stage 1 | met |
| bias start-up, fast and slow ramps | at most 10 us | 0 us | 0 us | 0 us | schematic | met |
| start-up device current after settling (project row) | at most 1% of the bias | 0.0016% | 0.000014% | 0.115% | schematic | met |
| S/T non-overlap (project row) | at least 0.5 ns | 1.68 ns | 2.88 ns | 1.22 ns | schematic | met |
| Sd/Td gap (project row) | at least 0.2 ns | 1.11 ns | 1.97 ns | 0.80 ns | schematic | met |
| chop state margin to the input gates (project row) | at least 0.1 ns | 0.37 ns | 0.68 ns | 0.24 ns | schematic | met |
| strobe ahead of Sd (project row) | at least 0.5 ns | 1.88 ns | 3.36 ns | 1.29 ns | schematic | met |
| stage 2 summing-node CM after 30 cycles, worse start (project row) | within 50 mV of 0.9 V | 6.2 mV | 8.6 mV | 4.8 mV | schematic | met |
| decimator bench: failures, outputs checked | 0, at least 64 | 0, 176 | | | RTL around the model | met |
| decimator reset test: unknown outputs | 0 | 0 | | | RTL | met |
| decimator flow: setup and hold slack (slow and fast, 5% derate), route violations | at least 0 ns, 0 | 23.14 ns, 0.17 ns, 0 | | | routed netlist | met |
| stage 1 alone (saichop_stage1), settling at each corner's own temperature | at most 35 ns | 25.9 ns | 30.8 ns | 21.9 ns | stage 1 from Magic's extraction | met |
| saichop_sc1 and saichop_ota1 DRC, LVS and the planted layout fault (saichop_stage1) | clean, caught | | | | layout | met |
| planted faults: Cdb on vrefp, late chop pairing (saichop) | caught | 84.7 mV | 94.7 mV | 64.0 mV | schematic, RTL | caught |

The pole errors are over 30 of 30 mismatch samples at each corner. The fourth sinc3 outputs, 128 cycles after
the release, were -0.4916, 0 and +0.4908 FS at typ, -0.4974, +0.0004 and +0.4922 FS at slow and -0.4899, 0
and +0.4898 FS at fast, at input CMs of 0.45, 0.6 and 0.75 V, and the model gave -0.4915, 0 and +0.4897, -0.4927, 0 and +0.4933,
and -0.4896, 0 and +0.4877 FS. The +-0.5 outputs read about 1.7% low at typ, a gain error that the model
reproduces from the stages' pole errors. No run stopped on a time step. The noise bench integrates the
voltages that the switches sample at the end of S and of T, with the white sources of the circuit cells
only, because the chopper moves flicker noise out of the band. The model's noise is sized from the same
bench at each corner's own temperature. `cm_restore` and `clock_order` run stage 2 alone and the clock
generator alone on bench sources, so they leave out the running loop's decisions. The late chop pairing
made 146 of the bench's 176 outputs wrong. Crossings of the ranges beyond the three corners are in
`doc/crossings.rst`.

Rows not met, the faults that are not entered, and every part of the specification that is not built yet
are listed with their reasons in `signoff/pending`, which CI prints.

## Input range

The inputs are sense lines that move one at a time. Hold one line at 0.6 V and move the other from 0.3 V to
0.9 V, which gives a differential input of -0.5 to +0.5 of the reference (0.6 V full scale) at an input CM
of 0.45 to 0.75 V. The sign-off runs the DC transfer that way, so its +-0.5 inputs sit at both ends of that
CM range.

## Design

Every analog block is a transistor-level xschem schematic in `xschem/`, on the kit's sg13_lv MOS, cap_cmim
and rppd. The stages and the modulator are SPICE in `spice/`, and the decimator is SystemVerilog in `rtl/`.
Stage 1 is drawn in Magic. Its capacitor array and switches (saichop_sc1, `layout/saichop_sc1.tcl`) are 66
units of 250 fF in common centroid inside a ring of dummies, with the switches below them. OTA1
(saichop_ota1, `layout/saichop_ota1.tcl`) is laid out along one channel of metal3 tracks, with its NMOS above
the channel and its PMOS below, each group of devices in its own guard ring. The input pair, the input and
NMOS cascodes, the folding sources and the sinks are in common centroid (the PMOS cascodes interdigitated),
with a dummy at each end, and the CMFB switches and capacitors sit at the right. The cparasitic wire loads of OTA1's
schematic are not drawn, so LVS and the benches on its extraction take the schematic without them
(`build/xschem/drawn/`). `make layout` also extracts both cells and merges each device's fingers into one
device with its schematic name (`scripts/merge_fingers.py`), and the benches of `signoff/saichop.toml`
simulate those netlists, which have Magic's nets and capacitances with far fewer transistor instances.

![saichop_sc1 layout](doc/saichop_sc1_layout.png)

![saichop_ota1 layout](doc/saichop_ota1_layout.png)

Both pictures are drawn by `make plots` from the layouts that `make layout` writes.

OTA1, the folded cascode of stage 1, is pictured from its schematic with its bias and replica branches and its
switched-capacitor CMFB.

![saichop_ota1 schematic](doc/saichop_ota1_schematic.png)

## Running it

You need `signoff`, the project's sign-off command, which is installed on the design machines. Its last
line is the verdict, and only SIGNOFF PASS is signed off. The other tools are ngspice, xschem, Magic, Icarus
Verilog, Yosys and OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, the IHP SG13G2 PDK under
`$PDK_ROOT`, Python 3 with NumPy and pytest, and for the pictures the KLayout Python module (`$PYTHON_EXE`)
and Matplotlib.

Run the modulator at typical. It prints the fourth sinc3 output, 128 cycles after the release, at DC -0.5, 0
and +0.5 of the reference, the transfer error, the power and the model's agreement with the transistors:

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
stage 1 cells to DRC, LVS and the settling row, on a bench that holds those two cells alone.

The model bench (`make sim BENCH=model CORNER=typ`) extracts the model's parameters from block simulations
at the corner and prints its SNDR at 15 kHz and at 1, 50 and 100 kHz, and the DC 0.8 verdict. `make
decimator_bench`, `make decimator_reset` and `make decimator_flow` run the decimator's testbench around the
model, its reset test in Icarus and its OpenROAD flow (in `build/flow`). `make model-sweep` sweeps the
model's SNDR against amplitude and tone frequency at typ and records it in `doc/model_sweep.csv`, and `make
datasheet-plots` redraws the datasheet's plots from that sweep and from a stage 1 run. `make crossings` runs
each block's shortest bench at the crossings of the supply, temperature and process ranges
(`benches/crossings.toml`), and `make plots` redraws the pictures of the layout and the schematic in `doc/`.
These last four are not part of CI.

CI (`.ci/run`) builds, runs the tests and both sign-offs, and prints the CPU minutes and elapsed time of
every bench and their sums, the pending list, and its own CPU and wall time. Each deck prints the CPU time of
its own ngspice process, and each command bench its own and its children's.

## Benchmark

The clean-clone `.ci/run` at commit c5651d5, on 2026-12-24, took 1024 s of wall time on this machine with 8
cores, with nothing else running. The user and system time of `.ci/run` and its children, by `times`, came to
121.2 CPU-minutes, which is the figure the budget of 180 is held to. The benches' own CPU figures add up to
115.1 CPU-minutes in `signoff/saichop.toml` and 2.1 in `signoff/saichop_stage1.toml`: 62.9 in `dc_transfer`
(its model extraction included), 26.1 in `pole`, 8.6 in `ota1_gain`, 5.3 in `model`, 3.7 in
`decimator_flow` and 8.5 in the rest. Each of the nine `dc_transfer` ngspice runs took 6.0 to 7.1
CPU-minutes, under the 8 allowed a run. The next clean-clone run, at 09760c5, which changed documents and
the pending list only, gave the same figures and took 124.9 CPU-minutes in 1049 s, its longest ngspice run
7.24 CPU-minutes.

The figure follows the machine. The clean-clone run at 2bfb601, two days earlier and with the same
benches, took 286.9 CPU-minutes in 2416 s (`dc_transfer` 149.8, pole 64.6), and the runs at c1b7bdd, 091e23a
and 0c90b34 took 251.5, 235.1 and 259.3 (at c1b7bdd each `dc_transfer` run took 13.0 to 14.7), so the
benches ran 2.1 to 2.4 times as fast on 2026-12-24. On a machine as slow as the earlier one the sign-off
would again exceed 180 CPU-minutes. These are records, not timed tests.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells, one block a file |
| `spice/` | stage 1, stage 2 and the modulator |
| `benches/` | ngspice decks, one a bench, and the SystemVerilog testbenches of the model and the decimator |
| `scripts/` | measurement code that the benches call |
| `layout/` | Magic scripts of the drawn cells and their shared helpers |
| `tests/` | tests of the measurement code, and the planted faults in `tests/faults/` |
| `rtl/` | the chop-back and sinc3 decimator |
| `model/` | the real-number model of the loop |
| `flow/` | the decimator's OpenROAD flow configuration and script |
| `signoff/` | the configurations, the copy of the locked limits, and the pending list |
| `doc/` | the datasheet and its plots, the design review table, the design notes and the model sweep |
