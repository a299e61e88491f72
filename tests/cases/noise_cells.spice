* hand-written capacitor arrays for the noise post script tests
.subckt saichop_sc1 vdd vss c1lp c1ln sump sumn outp outn vcmi s sb sd sdb t tb td tdb rs rsb
XC1 c1rp c1lp cap_cmim w=12.9e-6 l=12.9e-6 m=1
XC2 c1rp c1lp cap_cmim w=12.9e-6 l=12.9e-6 m=1
XC3 c1rp c1lp cap_cmim w=12.9e-6 l=12.9e-6 m=1
XC4 sump outp cap_cmim w=12.9u l=12.9u m=10
XC5 c3rp c3lp cap_cmim w=12.9e-6
+ l=12.9e-6 m=20
XC6 c1rn c1ln cap_cmim w=12.9e-6 l=12.9e-6 m=1
XC7 c1rn c1ln cap_cmim w=12.9e-6 l=12.9e-6 m=1
XC8 c1rn c1ln cap_cmim w=12.9e-6 l=12.9e-6 m=1
XC9 sumn outn cap_cmim w=12.9u l=12.9u m=10
XC10 c3rn c3ln cap_cmim w=12.9e-6
+ l=12.9e-6 m=20
XMN1 c1rp s vcmi vss sg13_lv_nmos w=30u l=0.5u ng=6 m=1
.ends

**.subckt saichop_sc2 vdd vss inp inn sump sumn outp outn vcmi vcm vrefp vrefn s sb sd sdb t tb td tdb dp dpb dn dnb rs rsb
XC11 b1rp b1lp cap_cmim w=4.0e-6 l=4.0e-6 m=5
XC12 b1rp bdlp cap_cmim w=4.0e-6 l=4.0e-6 m=3
XC13 sump outp cap_cmim w=4.0e-6 l=4.0e-6 m=12
XC14 c3lp c3rp cap_cmim w=4.0e-6 l=4.0e-6 m=24
XC15 b1rn b1ln cap_cmim w=4.0e-6 l=4.0e-6 m=5
XC16 b1rn bdln cap_cmim w=4.0e-6 l=4.0e-6 m=3
XC17 sumn outn cap_cmim w=4.0e-6 l=4.0e-6 m=12
XC18 c3ln c3rn cap_cmim w=4.0e-6 l=4.0e-6 m=24
**.ends
