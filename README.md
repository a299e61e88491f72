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
              chop+sample    OTA1+CMFB      OTA2+CMFB      StrongARM+SR                chop-back, sinc3 /32
              DAC gates      C1 C2 C3       C1b Cdb C2b C3b      |
 clk, rst --> clock generator: S Sd T Td, chop state, strobe, DAC gating <-- q, qb
 vrefp, vrefn --> DAC, CMFB, OTA input CM (vrefp), vcm divider      bias: constant-gm with start-up
 x: differential pair crossed, so each + form resonator closes a stable loop
```

Every analog block is a transistor-level xschem schematic in `xschem/`, on the kit's sg13_lv MOS, cap_cmim
and rppd. The stages and the modulator are SPICE in `spice/`, and the decimator is SystemVerilog in `rtl/`.

## Results

All figures are from the schematic (no block is drawn yet) and come from the CI run of `signoff run
signoff/saichop.toml` at the commit that carries this table, unless a row names another run. Limits are the
specification's.

RESULTS_TABLE

Rows not met, and every part of the specification that is not built yet, are listed with their reasons in
`signoff/pending`, which CI prints.

## Running it

You need `signoff`, the project's sign-off command, which is installed on the design machines. Its last
line is the verdict, and only SIGNOFF PASS is signed off. The other tools are ngspice, xschem, Icarus
Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`, and Python 3 with NumPy and pytest.

Run the modulator at typical. It prints the first complete sinc3 output at DC -0.5, 0 and +0.5 of the
reference, the transfer error and the power:

```
make sim BENCH=dc_transfer CORNER=typ
```

Run the tests of the measurement code:

```
make test
```

`make netlists` builds every leaf cell's netlist from its schematic, `make sim BENCH=NAME CORNER=CORNER`
runs one bench at one corner, and `make signoff` runs the whole sign-off. CI (`.ci/run`) installs what it
needs, builds, runs the tests and the whole sign-off, and prints the time of every bench and the pending list.

## Benchmark

BENCHMARK_TEXT

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells, one block a file |
| `spice/` | stage 1, stage 2 and the modulator |
| `benches/` | ngspice decks, one a bench, and the decimator replay testbench |
| `scripts/` | measurement code that the benches call |
| `tests/` | tests of the measurement code |
| `rtl/` | the chop-back and sinc3 decimator |
| `signoff/` | the configuration, the copy of the locked limits, and the pending list |
| `doc/` | the design review table and the design notes |
