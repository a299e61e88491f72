v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
L 4 -120 -210 120 -210 {}
L 4 -120 210 120 210 {}
L 4 -120 -210 -120 210 {}
L 4 120 -210 120 210 {}
T {@symname} -110 220 0 0 0.3 0.3 {}
T {@name} -110 -240 0 0 0.2 0.2 {}
B 5 -82.5 -232.5 -77.5 -227.5 {name=vdd dir=inout}
L 4 -80 -230 -80 -210 {}
T {vdd} -90 -206 0 0 0.2 0.2 {}
B 5 -2.5 227.5 2.5 232.5 {name=vss dir=inout}
L 4 0 210 0 230 {}
T {vss} -10 192 0 0 0.2 0.2 {}
B 5 -142.5 -192.5 -137.5 -187.5 {name=inp dir=in}
L 4 -140 -190 -120 -190 {}
T {inp} -115 -196 0 0 0.2 0.2 {}
B 5 -142.5 -172.5 -137.5 -167.5 {name=inn dir=in}
L 4 -140 -170 -120 -170 {}
T {inn} -115 -176 0 0 0.2 0.2 {}
B 5 -42.5 -232.5 -37.5 -227.5 {name=sump dir=inout}
L 4 -40 -230 -40 -210 {}
T {sump} -50 -206 0 0 0.2 0.2 {}
B 5 -2.5 -232.5 2.5 -227.5 {name=sumn dir=inout}
L 4 0 -230 0 -210 {}
T {sumn} -10 -206 0 0 0.2 0.2 {}
B 5 37.5 -232.5 42.5 -227.5 {name=outp dir=inout}
L 4 40 -230 40 -210 {}
T {outp} 30 -206 0 0 0.2 0.2 {}
B 5 77.5 -232.5 82.5 -227.5 {name=outn dir=inout}
L 4 80 -230 80 -210 {}
T {outn} 70 -206 0 0 0.2 0.2 {}
B 5 -142.5 -152.5 -137.5 -147.5 {name=vcmi dir=in}
L 4 -140 -150 -120 -150 {}
T {vcmi} -115 -156 0 0 0.2 0.2 {}
B 5 -142.5 -132.5 -137.5 -127.5 {name=vcm dir=in}
L 4 -140 -130 -120 -130 {}
T {vcm} -115 -136 0 0 0.2 0.2 {}
B 5 -142.5 -112.5 -137.5 -107.5 {name=vrefp dir=in}
L 4 -140 -110 -120 -110 {}
T {vrefp} -115 -116 0 0 0.2 0.2 {}
B 5 -142.5 -92.5 -137.5 -87.5 {name=vrefn dir=in}
L 4 -140 -90 -120 -90 {}
T {vrefn} -115 -96 0 0 0.2 0.2 {}
B 5 -142.5 -72.5 -137.5 -67.5 {name=s dir=in}
L 4 -140 -70 -120 -70 {}
T {s} -115 -76 0 0 0.2 0.2 {}
B 5 -142.5 -52.5 -137.5 -47.5 {name=sb dir=in}
L 4 -140 -50 -120 -50 {}
T {sb} -115 -56 0 0 0.2 0.2 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=sd dir=in}
L 4 -140 -30 -120 -30 {}
T {sd} -115 -36 0 0 0.2 0.2 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=sdb dir=in}
L 4 -140 -10 -120 -10 {}
T {sdb} -115 -16 0 0 0.2 0.2 {}
B 5 -142.5 7.5 -137.5 12.5 {name=t dir=in}
L 4 -140 10 -120 10 {}
T {t} -115 4 0 0 0.2 0.2 {}
B 5 -142.5 27.5 -137.5 32.5 {name=tb dir=in}
L 4 -140 30 -120 30 {}
T {tb} -115 24 0 0 0.2 0.2 {}
B 5 -142.5 47.5 -137.5 52.5 {name=td dir=in}
L 4 -140 50 -120 50 {}
T {td} -115 44 0 0 0.2 0.2 {}
B 5 -142.5 67.5 -137.5 72.5 {name=tdb dir=in}
L 4 -140 70 -120 70 {}
T {tdb} -115 64 0 0 0.2 0.2 {}
B 5 -142.5 87.5 -137.5 92.5 {name=dp dir=in}
L 4 -140 90 -120 90 {}
T {dp} -115 84 0 0 0.2 0.2 {}
B 5 -142.5 107.5 -137.5 112.5 {name=dpb dir=in}
L 4 -140 110 -120 110 {}
T {dpb} -115 104 0 0 0.2 0.2 {}
B 5 -142.5 127.5 -137.5 132.5 {name=dn dir=in}
L 4 -140 130 -120 130 {}
T {dn} -115 124 0 0 0.2 0.2 {}
B 5 -142.5 147.5 -137.5 152.5 {name=dnb dir=in}
L 4 -140 150 -120 150 {}
T {dnb} -115 144 0 0 0.2 0.2 {}
B 5 -142.5 167.5 -137.5 172.5 {name=rs dir=in}
L 4 -140 170 -120 170 {}
T {rs} -115 164 0 0 0.2 0.2 {}
B 5 -142.5 187.5 -137.5 192.5 {name=rsb dir=in}
L 4 -140 190 -120 190 {}
T {rsb} -115 184 0 0 0.2 0.2 {}
