saichop resonator pole error of both stages
.include ../spice/saichop_stage2.spice
.param tclk=100n
.param tdelay=10n
.param trelease={tdelay + 2*tclk + 3*tclk/4}
.param tcm={trelease + 1.5*tclk + 10n}
* At typ, reltol 1e-3 moved either pole error by 0.02% against 1e-4. 3e-4 is used because 1e-3 stalled in longer modulator runs.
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

* DAC references: one full step in the first transfer, then both at CM for the ringing
vdacp dacp_source 0 pwl(0 0.9 {tcm} 0.9 {tcm + 200p} 0.6)
rdacp dacp_source dacp 100
vdacn dacn_source 0 pwl(0 0.3 {tcm} 0.3 {tcm + 200p} 0.6)
rdacn dacn_source dacn 100

* input lines at CM
vin vin_source 0 0.6
rinp vin_source vinp 200
rinn vin_source vinn 200
* stage 2 input at the stage 1 output CM
vin2 vin2_source 0 0.5
rin2p vin2_source in2p 200
rin2n vin2_source in2n 200

* clock 50 ohm 200 ps edges, reset released at a falling edge, decision held at 1
vclk clk_source 0 pulse(0 {vddd} {tdelay} 200p 200p {tclk/2 - 200p} {tclk})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 {vddd} {trelease} {vddd} {trelease + 200p} 0)
rrst rst_source rst 50
vq q_source 0 {vddd}
rq q_source q 50
vqb qb_source 0 0
rqb qb_source qb 50

xbias vdd 0 vrefp vrefn vcm ib1 ib2 saichop_bias
xclockgen vddd 0 clk rst q qb s sb sd sdb t tb td tdb ich ichb icx icxb dp dpb dn dnb rs rsb
+ strobe bit chop saichop_clockgen

* stage 1 with its DAC on the bench references
xfrontend vdd 0 vinp vinn dacp dacn c1lp c1ln ich ichb icx icxb dp dpb dn dnb saichop_frontend
xsc1 vdd 0 c1lp c1ln sum1p sum1n y1p y1n vrefp s sb sd sdb t tb td tdb rs rsb saichop_sc1
xota1 vdd 0 sum1p sum1n y1p y1n ib1 vrefp vrefn s sb t tb saichop_ota1

* stage 1 load: a stage 2 as in the modulator, with a bias of its own
xbiasload vdd 0 vrefp vrefn vcmload ibload1 ibload2 saichop_bias
xmloaddiode ibload1 ibload1 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xload vdd 0 y1n y1p vrefp vrefn vcmload ibload2 yl2p yl2n
+ s sb sd sdb t tb td tdb dp dpb dn dnb rs rsb saichop_stage2

* stage 2 under test, input held at CM, DAC on the bench references
xsc2 vdd 0 in2p in2n sum2p sum2n y2p y2n vrefp vcm dacp dacn s sb sd sdb t tb td tdb dp dpb dn dnb rs rsb
+ saichop_sc2
xota2 vdd 0 sum2p sum2n y2p y2n ib2 vrefp vrefn s sb t tb saichop_ota2
xcomparator vddd 0 y2n y2p strobe qtest qbtest saichop_comparator

.control
save v(clk) v(rst) v(y1p) v(y1n) v(y2p) v(y2n)
tran 1n 1.65u 0 5n
set wr_singlescale
wrdata ring.txt v(clk) v(rst) v(y1p,y1n) v(y2p,y2n)
.endc
.end
