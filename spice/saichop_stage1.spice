* saichop stage 1
* The OTA input CM (VCMI) is vrefp.
.subckt saichop_stage1 vdd vss vinp vinn vrefp vrefn ibias outp outn
+ s sb sd sdb t tb td tdb ich ichb icx icxb dp dpb dn dnb rs rsb
xfrontend vdd vss vinp vinn vrefp vrefn c1lp c1ln ich ichb icx icxb dp dpb dn dnb saichop_frontend
xsc vdd vss c1lp c1ln sump sumn outp outn vrefp s sb sd sdb t tb td tdb rs rsb saichop_sc1
xota vdd vss sump sumn outp outn ibias vrefp vrefn s sb t tb saichop_ota1
.ends saichop_stage1
