saichop modulator at a DC input
* the dc_transfer command bench sets xin, vicm and resetcycles and writes one copy of this deck a run
.include ../spice/saichop_modulator.spice
.param xin=0
.param vicm=0.6
.param tclk=100n
.param tdelay=10n
.param resetcycles=32
.param trelease={tdelay + resetcycles*tclk + 3*tclk/4}
* The sinc3 output needs decisions, not 1e-4 waveforms, and the run must fit its CPU budget.
* Solve with KLU. At some clock edges Newton failed with Sparse 1.3 at every step size down to 1e-21 s
* ('timestep too small' at vdd), where KLU went through on the same trajectory.
.options klu reltol=1e-3 trtol=20 abstol=1e-10 vntol=1e-5

.include bench_sources.inc

* input lines through their source resistance
vinp vinp_source 0 {vicm + xin*0.3}
rinp vinp_source vinp 200
vinn vinn_source 0 {vicm - xin*0.3}
rinn vinn_source vinn 200

xmodulator vdd vddd 0 vinp vinn vrefp vrefn clk rst bit chop saichop_modulator

* decimator inputs as pin loads
xloadbit bit 0 cparasitic C=10f
xloadchop chop 0 cparasitic C=10f

* Start outputs and summing nodes at their CM, so the CMFB hold capacitors start with their settled charge.
.ic v(xmodulator.y1p)=0.54 v(xmodulator.y1n)=0.54 v(xmodulator.xstage1.sump)=0.9 v(xmodulator.xstage1.sumn)=0.9
.ic v(xmodulator.y2p)=0.6 v(xmodulator.y2n)=0.6 v(xmodulator.xstage2.sump)=0.9 v(xmodulator.xstage2.sumn)=0.9

.control
save v(clk) v(rst) v(bit) v(chop) i(vvdd) i(vvddd) i(vvrefp) i(vvrefn)
* 32 reset cycles, 128 counted cycles and one spare (the script sets the stop time from resetcycles)
tran 1n 16.15u 0 2n
set wr_singlescale
wrdata waves.txt v(clk) v(rst) v(bit) v(chop) i(vvdd) i(vvddd) i(vvrefp) i(vvrefn)
shell python3 $ROOT/scripts/process_cpu.py
.endc
.end
