v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
L 4 -120 -170 120 -170 {}
L 4 -120 170 120 170 {}
L 4 -120 -170 -120 170 {}
L 4 120 -170 120 170 {}
T {@symname} -110 180 0 0 0.3 0.3 {}
T {@name} -110 -200 0 0 0.2 0.2 {}
B 5 -82.5 -192.5 -77.5 -187.5 {name=vdd dir=inout}
L 4 -80 -190 -80 -170 {}
T {vdd} -90 -166 0 0 0.2 0.2 {}
B 5 -2.5 187.5 2.5 192.5 {name=vss dir=inout}
L 4 0 170 0 190 {}
T {vss} -10 152 0 0 0.2 0.2 {}
B 5 -142.5 -152.5 -137.5 -147.5 {name=c1lp dir=inout}
L 4 -140 -150 -120 -150 {}
T {c1lp} -115 -156 0 0 0.2 0.2 {}
B 5 -142.5 -132.5 -137.5 -127.5 {name=c1ln dir=inout}
L 4 -140 -130 -120 -130 {}
T {c1ln} -115 -136 0 0 0.2 0.2 {}
B 5 -42.5 -192.5 -37.5 -187.5 {name=sump dir=inout}
L 4 -40 -190 -40 -170 {}
T {sump} -50 -166 0 0 0.2 0.2 {}
B 5 -2.5 -192.5 2.5 -187.5 {name=sumn dir=inout}
L 4 0 -190 0 -170 {}
T {sumn} -10 -166 0 0 0.2 0.2 {}
B 5 37.5 -192.5 42.5 -187.5 {name=outp dir=inout}
L 4 40 -190 40 -170 {}
T {outp} 30 -166 0 0 0.2 0.2 {}
B 5 77.5 -192.5 82.5 -187.5 {name=outn dir=inout}
L 4 80 -190 80 -170 {}
T {outn} 70 -166 0 0 0.2 0.2 {}
B 5 -142.5 -112.5 -137.5 -107.5 {name=vcmi dir=in}
L 4 -140 -110 -120 -110 {}
T {vcmi} -115 -116 0 0 0.2 0.2 {}
B 5 -142.5 -92.5 -137.5 -87.5 {name=s dir=in}
L 4 -140 -90 -120 -90 {}
T {s} -115 -96 0 0 0.2 0.2 {}
B 5 -142.5 -72.5 -137.5 -67.5 {name=sb dir=in}
L 4 -140 -70 -120 -70 {}
T {sb} -115 -76 0 0 0.2 0.2 {}
B 5 -142.5 -52.5 -137.5 -47.5 {name=sd dir=in}
L 4 -140 -50 -120 -50 {}
T {sd} -115 -56 0 0 0.2 0.2 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=sdb dir=in}
L 4 -140 -30 -120 -30 {}
T {sdb} -115 -36 0 0 0.2 0.2 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=t dir=in}
L 4 -140 -10 -120 -10 {}
T {t} -115 -16 0 0 0.2 0.2 {}
B 5 -142.5 7.5 -137.5 12.5 {name=tb dir=in}
L 4 -140 10 -120 10 {}
T {tb} -115 4 0 0 0.2 0.2 {}
B 5 -142.5 27.5 -137.5 32.5 {name=td dir=in}
L 4 -140 30 -120 30 {}
T {td} -115 24 0 0 0.2 0.2 {}
B 5 -142.5 47.5 -137.5 52.5 {name=tdb dir=in}
L 4 -140 50 -120 50 {}
T {tdb} -115 44 0 0 0.2 0.2 {}
B 5 -142.5 67.5 -137.5 72.5 {name=rs dir=in}
L 4 -140 70 -120 70 {}
T {rs} -115 64 0 0 0.2 0.2 {}
B 5 -142.5 87.5 -137.5 92.5 {name=rsb dir=in}
L 4 -140 90 -120 90 {}
T {rsb} -115 84 0 0 0.2 0.2 {}
