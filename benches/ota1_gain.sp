saichop OTA1 gain from a charge staircase in stage 1
.include ../spice/saichop_stage1.spice
.include ../spice/saichop_stage2.spice
* DC gain needs settled phases: at slow and -20 C the extracted stage 1 was still moving at the end of a
* 50 ns transfer phase
.param tclk=200n
.param tdelay=10n
.param trelease={tdelay + 2*tclk + 3*tclk/4}
.param tfirst={trelease + 0.25*tclk}
* stage 2 is held in reset, so its comparator is a load and is never strobed
.param tstrobe=1
* the summing-node error is a few hundred microvolts
.options reltol=1e-5 vntol=1e-8
* decisions that alternate with the chop state grow the output by 50 mV a cycle, alternating in sign
.param xin=0.722
.param qdelay={tclk}

.include bench_sources.inc

* input lines through their source resistance
vinp vinp_source 0 {0.6 + xin*0.3}
rinp vinp_source vinp 200
vinn vinn_source 0 {0.6 - xin*0.3}
rinn vinn_source vinn 200

* decisions from the bench, alternating every cycle and changed in the middle of S
vq q_source 0 pulse(0 {vddd} {tfirst + 0.25*tclk + qdelay} 200p 200p {tclk - 200p} {2*tclk})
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
save v(clk) v(rst) v(y1p) v(y1n) v(xstage1.sump) v(xstage1.sumn)
* Vds and Vdsat of OTA1's signal path
save @n.xstage1.xota.xmi1.nsg13_lv_nmos[vds] @n.xstage1.xota.xmi1.nsg13_lv_nmos[vdss]
save @n.xstage1.xota.xmi2.nsg13_lv_nmos[vds] @n.xstage1.xota.xmi2.nsg13_lv_nmos[vdss]
save @n.xstage1.xota.xmic1.nsg13_lv_nmos[vds] @n.xstage1.xota.xmic1.nsg13_lv_nmos[vdss]
save @n.xstage1.xota.xmic2.nsg13_lv_nmos[vds] @n.xstage1.xota.xmic2.nsg13_lv_nmos[vdss]
save @n.xstage1.xota.xmt.nsg13_lv_nmos[vds] @n.xstage1.xota.xmt.nsg13_lv_nmos[vdss]
save @n.xstage1.xota.xmps1.nsg13_lv_pmos[vds] @n.xstage1.xota.xmps1.nsg13_lv_pmos[vdss]
save @n.xstage1.xota.xmps2.nsg13_lv_pmos[vds] @n.xstage1.xota.xmps2.nsg13_lv_pmos[vdss]
save @n.xstage1.xota.xmpc1.nsg13_lv_pmos[vds] @n.xstage1.xota.xmpc1.nsg13_lv_pmos[vdss]
save @n.xstage1.xota.xmpc2.nsg13_lv_pmos[vds] @n.xstage1.xota.xmpc2.nsg13_lv_pmos[vdss]
save @n.xstage1.xota.xmnc1.nsg13_lv_nmos[vds] @n.xstage1.xota.xmnc1.nsg13_lv_nmos[vdss]
save @n.xstage1.xota.xmnc2.nsg13_lv_nmos[vds] @n.xstage1.xota.xmnc2.nsg13_lv_nmos[vdss]
save @n.xstage1.xota.xmns1.nsg13_lv_nmos[vds] @n.xstage1.xota.xmns1.nsg13_lv_nmos[vdss]
save @n.xstage1.xota.xmns2.nsg13_lv_nmos[vds] @n.xstage1.xota.xmns2.nsg13_lv_nmos[vdss]
save @n.xstage1.xota.xmnf1.nsg13_lv_nmos[vds] @n.xstage1.xota.xmnf1.nsg13_lv_nmos[vdss]
save @n.xstage1.xota.xmnf2.nsg13_lv_nmos[vds] @n.xstage1.xota.xmnf2.nsg13_lv_nmos[vdss]
tran 0.1n 2812n 0 0.5n
set wr_singlescale
wrdata staircase.txt v(clk) v(rst) v(y1p,y1n) v(xstage1.sump,xstage1.sumn)

* saturation margin of OTA1's signal path, PMOS values taken by magnitude
let margin_mi1 = abs(@n.xstage1.xota.xmi1.nsg13_lv_nmos[vds]) - abs(@n.xstage1.xota.xmi1.nsg13_lv_nmos[vdss])
let margin_mi2 = abs(@n.xstage1.xota.xmi2.nsg13_lv_nmos[vds]) - abs(@n.xstage1.xota.xmi2.nsg13_lv_nmos[vdss])
let margin_mic1 = abs(@n.xstage1.xota.xmic1.nsg13_lv_nmos[vds]) - abs(@n.xstage1.xota.xmic1.nsg13_lv_nmos[vdss])
let margin_mic2 = abs(@n.xstage1.xota.xmic2.nsg13_lv_nmos[vds]) - abs(@n.xstage1.xota.xmic2.nsg13_lv_nmos[vdss])
let margin_mt = abs(@n.xstage1.xota.xmt.nsg13_lv_nmos[vds]) - abs(@n.xstage1.xota.xmt.nsg13_lv_nmos[vdss])
let margin_mps1 = abs(@n.xstage1.xota.xmps1.nsg13_lv_pmos[vds]) - abs(@n.xstage1.xota.xmps1.nsg13_lv_pmos[vdss])
let margin_mps2 = abs(@n.xstage1.xota.xmps2.nsg13_lv_pmos[vds]) - abs(@n.xstage1.xota.xmps2.nsg13_lv_pmos[vdss])
let margin_mpc1 = abs(@n.xstage1.xota.xmpc1.nsg13_lv_pmos[vds]) - abs(@n.xstage1.xota.xmpc1.nsg13_lv_pmos[vdss])
let margin_mpc2 = abs(@n.xstage1.xota.xmpc2.nsg13_lv_pmos[vds]) - abs(@n.xstage1.xota.xmpc2.nsg13_lv_pmos[vdss])
let margin_mnc1 = abs(@n.xstage1.xota.xmnc1.nsg13_lv_nmos[vds]) - abs(@n.xstage1.xota.xmnc1.nsg13_lv_nmos[vdss])
let margin_mnc2 = abs(@n.xstage1.xota.xmnc2.nsg13_lv_nmos[vds]) - abs(@n.xstage1.xota.xmnc2.nsg13_lv_nmos[vdss])
let margin_mns1 = abs(@n.xstage1.xota.xmns1.nsg13_lv_nmos[vds]) - abs(@n.xstage1.xota.xmns1.nsg13_lv_nmos[vdss])
let margin_mns2 = abs(@n.xstage1.xota.xmns2.nsg13_lv_nmos[vds]) - abs(@n.xstage1.xota.xmns2.nsg13_lv_nmos[vdss])
let margin_mnf1 = abs(@n.xstage1.xota.xmnf1.nsg13_lv_nmos[vds]) - abs(@n.xstage1.xota.xmnf1.nsg13_lv_nmos[vdss])
let margin_mnf2 = abs(@n.xstage1.xota.xmnf2.nsg13_lv_nmos[vds]) - abs(@n.xstage1.xota.xmnf2.nsg13_lv_nmos[vdss])
set wr_vecnames
wrdata margins.txt margin_mi1 margin_mi2 margin_mic1 margin_mic2 margin_mt margin_mps1 margin_mps2 margin_mpc1 margin_mpc2 margin_mnc1 margin_mnc2 margin_mns1 margin_mns2 margin_mnf1 margin_mnf2
unset wr_vecnames
shell python3 $ROOT/scripts/process_cpu.py
.endc
.end
