saichop OTA1 gain from a charge staircase in stage 1
.include ../spice/saichop_stage1.spice
.include ../spice/saichop_stage2.spice
.param tclk=100n
.param tdelay=10n
.param trelease={tdelay + 4*tclk + 3*tclk/4}
.param tfirst={trelease + 0.25*tclk}
* the summing-node error is a few hundred microvolts
.options reltol=1e-5 vntol=1e-8
* decisions that alternate with the chop state grow the output by 50 mV a cycle, alternating in sign
.param xin=0.722
.param qdelay=100n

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
vinp vinp_source 0 {0.6 + xin*0.3}
rinp vinp_source vinp 200
vinn vinn_source 0 {0.6 - xin*0.3}
rinn vinn_source vinn 200

* clock 50 ohm 200 ps edges, reset released in a transfer phase, decisions from the bench
vclk clk_source 0 pulse(0 {vddd} {tdelay} 200p 200p {tclk/2 - 200p} {tclk})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 {vddd} {trelease} {vddd} {trelease + 200p} 0)
rrst rst_source rst 50
vq q_source 0 pulse(0 {vddd} {tfirst + 0.25*tclk + qdelay} 200p 200p {tclk - 200p} {2*tclk})
rq q_source q 50
vqb qb_source 0 pulse({vddd} 0 {tfirst + 0.25*tclk + qdelay} 200p 200p {tclk - 200p} {2*tclk})
rqb qb_source qb 50

xbias vdd 0 vrefp vrefn vcm ib1 ib2 saichop_bias
xclockgen vddd 0 clk rst q qb s sb sd sdb t tb td tdb ich ichb icx icxb dp dpb dn dnb rs rsb
+ strobe bit chop saichop_clockgen
xstage1 vdd 0 vinp vinn vrefp vrefn ib1 y1p y1n
+ s sb sd sdb t tb td tdb ich ichb icx icxb dp dpb dn dnb rs rsb saichop_stage1

* next stage as the load
xstage2 vdd 0 y1n y1p vrefp vrefn vcm ib2 y2p y2n
+ s sb sd sdb t tb td tdb dp dpb dn dnb rs rsb saichop_stage2
xcomparator vddd 0 y2n y2p strobe qload qbload saichop_comparator

.control
save v(clk) v(rst) v(y1p) v(y1n) v(xstage1.sump) v(xstage1.sumn)
* Vds and Vdsat of OTA1's signal path
save @n.xstage1.xota.xmi1.nsg13_lv_nmos[vds] @n.xstage1.xota.xmi1.nsg13_lv_nmos[vdss]
save @n.xstage1.xota.xmi2.nsg13_lv_nmos[vds] @n.xstage1.xota.xmi2.nsg13_lv_nmos[vdss]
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
tran 0.1n 1612n 0 0.5n
set wr_singlescale
wrdata staircase.txt v(clk) v(rst) v(y1p,y1n) v(xstage1.sump,xstage1.sumn)

* saturation margin of OTA1's signal path, PMOS values taken by magnitude
let margin_mi1 = abs(@n.xstage1.xota.xmi1.nsg13_lv_nmos[vds]) - abs(@n.xstage1.xota.xmi1.nsg13_lv_nmos[vdss])
let margin_mi2 = abs(@n.xstage1.xota.xmi2.nsg13_lv_nmos[vds]) - abs(@n.xstage1.xota.xmi2.nsg13_lv_nmos[vdss])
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
wrdata margins.txt margin_mi1 margin_mi2 margin_mt margin_mps1 margin_mps2 margin_mpc1 margin_mpc2 margin_mnc1 margin_mnc2 margin_mns1 margin_mns2 margin_mnf1 margin_mnf2
unset wr_vecnames
.endc
.end
