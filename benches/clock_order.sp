saichop clock phase order in the running modulator
.include ../spice/saichop_modulator.spice
.param tclk=100n
.param tdelay=10n
.param trelease={tdelay + 2*tclk + 3*tclk/4}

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

* input lines at a small DC input
vinp vinp_source 0 0.63
rinp vinp_source vinp 200
vinn vinn_source 0 0.57
rinn vinn_source vinn 200

* clock 50 ohm 200 ps edges, reset released in a transfer phase
vclk clk_source 0 pulse(0 {vddd} {tdelay} 200p 200p {tclk/2 - 200p} {tclk})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 {vddd} {trelease} {vddd} {trelease + 200p} 0)
rrst rst_source rst 50

xmodulator vdd vddd 0 vinp vinn vrefp vrefn clk rst bit chop saichop_modulator
xloadbit bit 0 cparasitic C=10f
xloadchop chop 0 cparasitic C=10f

.control
save v(xmodulator.s) v(xmodulator.t) v(xmodulator.sd) v(xmodulator.td) v(xmodulator.ich) v(xmodulator.icx) v(xmodulator.xclockgen.ch) v(xmodulator.strobe)
tran 0.05n 810n 0 0.2n
set wr_singlescale
wrdata phases.txt v(xmodulator.s) v(xmodulator.t) v(xmodulator.sd) v(xmodulator.td) v(xmodulator.ich) v(xmodulator.icx) v(xmodulator.xclockgen.ch) v(xmodulator.strobe)
shell python3 $ROOT/scripts/process_cpu.py
.endc
.end
