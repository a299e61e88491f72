saichop model extraction: gain, rails and settling of both stages from a charge staircase
.include ../spice/saichop_stage2.spice
* the modulator's own clock, so the flips settle in the transfer phase that the loop gives them
.param tclk=100n
.param tdelay=10n
.param trelease={tdelay + 2*tclk + 3*tclk/4}
.param tfirst={trelease + 0.25*tclk}
* the comparator is a load and is never strobed
.param tstrobe=1
* At typ, reltol 1e-3 gave gains within 0.5 dB of a run at reltol 1e-4 and took half the time a cycle.
.options reltol=1e-3 vntol=1e-6

.include bench_sources.inc

* decisions alternating every cycle, changed in the middle of S
* Each transfer adds a*0.6 V to the output magnitude and flips its sign.
vq q_source 0 pulse(0 {vddd} {tfirst + 0.25*tclk + tclk} 200p 200p {tclk - 200p} {2*tclk})
.include stage_phases.inc

* DAC on the reference levels
vdacp dacp_source 0 0.9
rdacp dacp_source dacp 100
vdacn dacn_source 0 0.3
rdacn dacn_source dacn 100

* input lines at CM
vin vin_source 0 0.6
rinp vin_source vinp 200
rinn vin_source vinn 200
* stage 2 input at the stage 1 output CM
vin2 vin2_source 0 0.54
rin2p vin2_source in2p 200
rin2n vin2_source in2n 200

xbias vdd 0 vrefp vrefn vcm ib1 ib2 saichop_bias

* stage 1 with its DAC on the bench references
xfrontend vdd 0 vinp vinn dacp dacn c1lp c1ln ich ichb icx icxb dp dpb dn dnb saichop_frontend
xsc1 vdd 0 c1lp c1ln sum1p sum1n y1p y1n vrefp s sb sd sdb t tb td tdb rs rsb saichop_sc1
xota1 vdd 0 sum1p sum1n y1p y1n ib1 vrefp vrefn s sb t tb saichop_ota1

* stage 1 load: a stage 2 held in reset, with a bias of its own
xbiasload vdd 0 vrefp vrefn vcmload ibload1 ibload2 saichop_bias
xmloaddiode ibload1 ibload1 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xload vdd 0 y1n y1p vrefp vrefn vcmload ibload2 yl2p yl2n
+ s sb sd sdb t tb td tdb dp dpb dn dnb rsload rsbload saichop_stage2

* stage 2 with its input at CM, its DAC on the bench references and the comparator as its load
xsc2 vdd 0 in2p in2n sum2p sum2n y2p y2n vrefp vcm dacp dacn s sb sd sdb t tb td tdb dp dpb dn dnb rs rsb
+ saichop_sc2
xota2 vdd 0 sum2p sum2n y2p y2n ib2 vrefp vrefn s sb t tb saichop_ota2
xcomparator vddd 0 y2n y2p strobe qtest qbtest saichop_comparator

* Start every output and summing node at its CM, so each CMFB hold capacitor starts with its settled charge.
.ic v(y1p)=0.54 v(y1n)=0.54 v(sum1p)=0.9 v(sum1n)=0.9
.ic v(yl2p)=0.6 v(yl2n)=0.6 v(y2p)=0.6 v(y2n)=0.6 v(sum2p)=0.9 v(sum2n)=0.9

.control
save v(clk) v(rst) v(y1p) v(y1n) v(sum1p) v(sum1n) v(y2p) v(y2n) v(sum2p) v(sum2n)
* seven transfers after reset release (trelease 285 ns), which take both stages to their rails
tran 0.1n 1035n 0 2n
set wr_singlescale
wrdata staircase.txt v(clk) v(rst) v(y1p,y1n) v(sum1p,sum1n) v(y2p,y2n) v(sum2p,sum2n)
shell python3 $ROOT/scripts/process_cpu.py
.endc
.end
