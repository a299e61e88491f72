saichop modulator at a DC input
* the dc_transfer command bench sets xin and writes one copy of this deck a run
.include ../spice/saichop_modulator.spice
.param xin=0
.param vicm=0.6
.param tclk=100n
.param tdelay=10n
.param trelease={tdelay + 32*tclk + 3*tclk/4}
* The sinc3 output needs decisions, not 1e-4 waveforms, and the run must fit its CPU budget.
* At reltol 1e-3 Newton stalled at vdd somewhere in most 16 us runs; 3e-4 with abstol and vntol relaxed ran through.
.options reltol=3e-4 trtol=20 abstol=1e-10 vntol=1e-5

* supplies and references from the bench
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 0.5
vvddd vddd_source 0 {vddd}
rvddd vddd_source vddd 0.5
* board decoupling
cboardvdd vdd 0 1n
cboardvddd vddd 0 1n
vvrefp vrefp_source 0 0.9
rvrefp vrefp_source vrefp 100
vvrefn vrefn_source 0 0.3
rvrefn vrefn_source vrefn 100

* input lines through their source resistance
vinp vinp_source 0 {vicm + xin*0.3}
rinp vinp_source vinp 200
vinn vinn_source 0 {vicm - xin*0.3}
rinn vinn_source vinn 200

* clock 50 ohm 200 ps edges, reset held 32 cycles and released at a falling edge
vclk clk_source 0 pulse(0 {vddd} {tdelay} 200p 200p {tclk/2 - 200p} {tclk})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 {vddd} {trelease} {vddd} {trelease + 200p} 0)
rrst rst_source rst 50

xmodulator vdd vddd 0 vinp vinn vrefp vrefn clk rst bit chop saichop_modulator

* decimator inputs as pin loads
xloadbit bit 0 cparasitic C=10f
xloadchop chop 0 cparasitic C=10f

.control
save v(clk) v(rst) v(bit) v(chop) i(vvdd) i(vvddd) i(vvrefp) i(vvrefn)
tran 1n 16.15u 0 5n
set wr_singlescale
wrdata waves.txt v(clk) v(rst) v(bit) v(chop) i(vvdd) i(vvddd) i(vvrefp) i(vvrefn)
.endc
.end
