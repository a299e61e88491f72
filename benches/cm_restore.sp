saichop stage 2 summing-node CM restored from a displaced start
.include ../spice/saichop_stage2.spice
.param tclk=100n
.param tdelay=10n
* reset only in the first cycle, so the shorting switches never equalise the nodes after the start
.param trelease={tdelay + 3*tclk/4}
* strobe the comparator from the first sample phase after release, once stage 2 holds a state
.param tstrobe={trelease + tclk}
.param startcm=0.5
.options reltol=1e-3 trtol=20 abstol=1e-10 vntol=1e-5

.include bench_sources.inc

* decision held at 1, so the DAC moves both references onto Cdb in every transfer
vq q_source 0 {vddd}
.include stage_phases.inc

* stage 1 outputs at their CM, through the output resistance of a driving stage
vin vin_source 0 0.54
rinp vin_source inp 200
rinn vin_source inn 200

* bias, with a diode in place of OTA1 on the first output
xbias vdd 0 vrefp vrefn vcm ib1 ib2 saichop_bias
xmdiode ib1 ib1 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* stage 2 crossed into the comparator as in the modulator
xstage2 vdd 0 inp inn vrefp vrefn vcm ib2 y2p y2n
+ s sb sd sdb t tb td tdb dp dpb dn dnb rs rsb saichop_stage2
xcomparator vddd 0 y2n y2p strobe q qb saichop_comparator

* Start both summing nodes at startcm, and the outputs at their CM.
.ic v(xstage2.sump)={startcm} v(xstage2.sumn)={startcm} v(y2p)=0.6 v(y2n)=0.6

.control
save v(xstage2.sump) v(xstage2.sumn)

* start both nodes 0.4 V below their CM
tran 1n 3.12u 0 5n
* take the CM at the end of the transfer phase of cycle 30
meas tran sum_p find v(xstage2.sump) at=3.108u
meas tran sum_n find v(xstage2.sumn) at=3.108u
let cm = (sum_p + sum_n)/2
let error = abs(cm - 0.9)
echo "cm_restore: from 0.5 V, CM $&cm V after 30 cycles"
set low_error = "$&error"

* start both nodes 0.1 V above their CM
alterparam startcm=1.0
reset
tran 1n 3.12u 0 5n
meas tran sum_p find v(xstage2.sump) at=3.108u
meas tran sum_n find v(xstage2.sumn) at=3.108u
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
