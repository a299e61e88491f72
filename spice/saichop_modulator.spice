* saichop modulator
.include saichop_stage1.spice
.include saichop_stage2.spice

.subckt saichop_modulator vdd vddd vss vinp vinn vrefp vrefn clk rst bit chop
xbias vdd vss vrefp vrefn vcm ib1 ib2 saichop_bias

xstage1 vdd vss vinp vinn vrefp vrefn ib1 y1p y1n
+ s sb sd sdb t tb td tdb ich ichb icx icxb dp dpb dn dnb rs rsb saichop_stage1

* cross stage 1 into stage 2, so the + form of each resonator gives a stable loop
xstage2 vdd vss y1n y1p vrefp vrefn vcm ib2 y2p y2n
+ s sb sd sdb t tb td tdb dp dpb dn dnb rs rsb saichop_stage2

* cross stage 2 into the comparator for the same reason
xcomparator vddd vss y2n y2p strobe q qb saichop_comparator

xclockgen vddd vss clk rst q qb s sb sd sdb t tb td tdb ich ichb icx icxb dp dpb dn dnb rs rsb
+ strobe bit chop saichop_clockgen
.ends saichop_modulator
