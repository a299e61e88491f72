saichop stage 1 settling after a 0.4 V step
.include ../spice/saichop_stage1.spice
.include ../spice/saichop_stage2.spice
.param tclk=100n
.param tdelay=10n
.param trelease={tdelay + 2*tclk + 3*tclk/4}
.param tfirst={trelease + 0.25*tclk}
* stage 2 is held in reset, so its comparator is a load and is never strobed
.param tstrobe=1
* decisions 1, 0, 1 with x = -0.26 step the output by -0.13, +0.40 and -0.67 V
.param xin=-0.26

.include bench_sources.inc

* input lines through their source resistance
vinp vinp_source 0 {0.6 + xin*0.3}
rinp vinp_source vinp 200
vinn vinn_source 0 {0.6 - xin*0.3}
rinn vinn_source vinn 200

* decisions from the bench, changed in the middle of S
vq q_source 0 pwl(0 {vddd} {tfirst + 1.25*tclk} {vddd} {tfirst + 1.25*tclk + 200p} 0
+ {tfirst + 2.25*tclk} 0 {tfirst + 2.25*tclk + 200p} {vddd})
.include stage_phases.inc

xbias vdd 0 vrefp vrefn vcm ib1 ib2 saichop_bias
xstage1 vdd 0 vinp vinn vrefp vrefn ib1 y1p y1n
+ s sb sd sdb t tb td tdb ich ichb icx icxb dp dpb dn dnb rs rsb saichop_stage1

* next stage as the load, held in reset
xstage2 vdd 0 y1n y1p vrefp vrefn vcm ib2 y2p y2n
+ s sb sd sdb t tb td tdb dp dpb dn dnb rsload rsbload saichop_stage2
xcomparator vddd 0 y2n y2p strobe qload qbload saichop_comparator

* Start outputs and summing nodes at their CM, so the CMFB hold capacitors start with their settled charge.
.ic v(y1p)=0.54 v(y1n)=0.54 v(xstage1.sump)=0.9 v(xstage1.sumn)=0.9
.ic v(y2p)=0.6 v(y2n)=0.6 v(xstage2.sump)=0.9 v(xstage2.sumn)=0.9

.control
save v(clk) v(rst) v(y1p) v(y1n)
tran 0.05n 660n 0 0.2n
set wr_singlescale
wrdata step.txt v(clk) v(rst) v(y1p,y1n)
shell python3 $ROOT/scripts/process_cpu.py
.endc
.end
