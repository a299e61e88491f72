* saichop stage 2
.subckt saichop_stage2 vdd vss inp inn vrefp vrefn vcm ibias outp outn
+ s sb sd sdb t tb td tdb dp dpb dn dnb rs rsb
xsc vdd vss inp inn sump sumn outp outn vrefp vcm vrefp vrefn s sb sd sdb t tb td tdb dp dpb dn dnb rs rsb
+ saichop_sc2
xota vdd vss sump sumn outp outn ibias vrefp vrefn s sb t tb saichop_ota2
.ends saichop_stage2
