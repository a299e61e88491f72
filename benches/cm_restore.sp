saichop stage 2 summing-node CM restored from a displaced start
.include ../spice/saichop_modulator.spice
.param tclk=100n
.param tdelay=10n
* reset only in the first cycle, so the shorting switches never equalise the nodes after the start
.param trelease={tdelay + 3*tclk/4}
.param startcm=0.5
* At reltol 1e-3 the run stopped on a time step at slow with OTA1 extracted, with 2 ns and with 1 ns steps.
.options reltol=3e-4 trtol=20 abstol=1e-10 vntol=1e-5

.include bench_sources.inc

* input lines at a small DC input
vinp vinp_source 0 0.63
rinp vinp_source vinp 200
vinn vinn_source 0 0.57
rinn vinn_source vinn 200

xmodulator vdd vddd 0 vinp vinn vrefp vrefn clk rst bit chop saichop_modulator
xloadbit bit 0 cparasitic C=10f
xloadchop chop 0 cparasitic C=10f

* Start both stage 2 summing nodes at startcm, and every other output and summing node at its CM.
.ic v(xmodulator.xstage2.sump)={startcm} v(xmodulator.xstage2.sumn)={startcm}
.ic v(xmodulator.y2p)=0.6 v(xmodulator.y2n)=0.6
.ic v(xmodulator.y1p)=0.54 v(xmodulator.y1n)=0.54 v(xmodulator.xstage1.sump)=0.9 v(xmodulator.xstage1.sumn)=0.9

.control
save v(xmodulator.xstage2.sump) v(xmodulator.xstage2.sumn)

* start both nodes 0.4 V below their CM
tran 1n 3.12u 0 5n
* take the CM at the end of the transfer phase of cycle 30
meas tran sum_p find v(xmodulator.xstage2.sump) at=3.108u
meas tran sum_n find v(xmodulator.xstage2.sumn) at=3.108u
let cm = (sum_p + sum_n)/2
let error = abs(cm - 0.9)
echo "cm_restore: from 0.5 V, CM $&cm V after 30 cycles"
set low_error = "$&error"

* start both nodes 0.1 V above their CM
alterparam startcm=1.0
reset
tran 1n 3.12u 0 5n
meas tran sum_p find v(xmodulator.xstage2.sump) at=3.108u
meas tran sum_n find v(xmodulator.xstage2.sumn) at=3.108u
let cm = (sum_p + sum_n)/2
let error = abs(cm - 0.9)
echo "cm_restore: from 1.0 V, CM $&cm V after 30 cycles"

* report the worse start
let worst = error
if $low_error > error
  let worst = $low_error
end
echo "stage2_sum_cm_error_v = $&worst"
shell python3 $ROOT/scripts/process_cpu.py
.endc
.end
