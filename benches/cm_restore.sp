saichop stage 2 summing-node CM restored from a displaced start
.include ../spice/saichop_modulator.spice
.param tclk=100n
.param tdelay=10n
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

* input lines at a small DC input
vinp vinp_source 0 0.63
rinp vinp_source vinp 200
vinn vinn_source 0 0.57
rinn vinn_source vinn 200

* clock 50 ohm 200 ps edges; reset stays low, so the shorting switches never equalise the nodes
vclk clk_source 0 pulse(0 {vddd} {tdelay} 200p 200p {tclk/2 - 200p} {tclk})
rclk clk_source clk 50
vrst rst_source 0 0
rrst rst_source rst 50

xmodulator vdd vddd 0 vinp vinn vrefp vrefn clk rst bit chop saichop_modulator
xloadbit bit 0 cparasitic C=10f
xloadchop chop 0 cparasitic C=10f

* start the summing nodes 0.15 V below and 0.4 V above their CM
.ic v(xmodulator.xstage2.sump)=0.5 v(xmodulator.xstage2.sumn)=1.0

.control
save v(xmodulator.xstage2.sump) v(xmodulator.xstage2.sumn)
tran 1n 3.12u 0 5n
* take the CM at the end of the transfer phase of cycle 30
meas tran sum_p find v(xmodulator.xstage2.sump) at=3.108u
meas tran sum_n find v(xmodulator.xstage2.sumn) at=3.108u
let cm = (sum_p + sum_n)/2
let error = abs(cm - 0.9)
echo "stage2_sum_cm_v = $&cm"
echo "stage2_sum_cm_error_v = $&error"
.endc
.end
