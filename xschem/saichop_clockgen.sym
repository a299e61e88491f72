v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
L 4 -80 -220 80 -220 {}
L 4 -80 220 80 220 {}
L 4 -80 -220 -80 220 {}
L 4 80 -220 80 220 {}
T {@symname} -70 230 0 0 0.3 0.3 {}
T {@name} -70 -250 0 0 0.2 0.2 {}
B 5 -42.5 -242.5 -37.5 -237.5 {name=vddd dir=inout}
L 4 -40 -240 -40 -220 {}
T {vddd} -50 -216 0 0 0.2 0.2 {}
B 5 -2.5 237.5 2.5 242.5 {name=vss dir=inout}
L 4 0 220 0 240 {}
T {vss} -10 202 0 0 0.2 0.2 {}
B 5 -102.5 -202.5 -97.5 -197.5 {name=clk dir=in}
L 4 -100 -200 -80 -200 {}
T {clk} -75 -206 0 0 0.2 0.2 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=rst dir=in}
L 4 -100 -180 -80 -180 {}
T {rst} -75 -186 0 0 0.2 0.2 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=q dir=in}
L 4 -100 -160 -80 -160 {}
T {q} -75 -166 0 0 0.2 0.2 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=qb dir=in}
L 4 -100 -140 -80 -140 {}
T {qb} -75 -146 0 0 0.2 0.2 {}
B 5 97.5 -202.5 102.5 -197.5 {name=s dir=out}
L 4 80 -200 100 -200 {}
T {s} 75 -206 0 1 0.2 0.2 {}
B 5 97.5 -182.5 102.5 -177.5 {name=sb dir=out}
L 4 80 -180 100 -180 {}
T {sb} 75 -186 0 1 0.2 0.2 {}
B 5 97.5 -162.5 102.5 -157.5 {name=sd dir=out}
L 4 80 -160 100 -160 {}
T {sd} 75 -166 0 1 0.2 0.2 {}
B 5 97.5 -142.5 102.5 -137.5 {name=sdb dir=out}
L 4 80 -140 100 -140 {}
T {sdb} 75 -146 0 1 0.2 0.2 {}
B 5 97.5 -122.5 102.5 -117.5 {name=t dir=out}
L 4 80 -120 100 -120 {}
T {t} 75 -126 0 1 0.2 0.2 {}
B 5 97.5 -102.5 102.5 -97.5 {name=tb dir=out}
L 4 80 -100 100 -100 {}
T {tb} 75 -106 0 1 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=td dir=out}
L 4 80 -80 100 -80 {}
T {td} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=tdb dir=out}
L 4 80 -60 100 -60 {}
T {tdb} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=ich dir=out}
L 4 80 -40 100 -40 {}
T {ich} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=ichb dir=out}
L 4 80 -20 100 -20 {}
T {ichb} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=icx dir=out}
L 4 80 0 100 0 {}
T {icx} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=icxb dir=out}
L 4 80 20 100 20 {}
T {icxb} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=dp dir=out}
L 4 80 40 100 40 {}
T {dp} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=dpb dir=out}
L 4 80 60 100 60 {}
T {dpb} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=dn dir=out}
L 4 80 80 100 80 {}
T {dn} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=dnb dir=out}
L 4 80 100 100 100 {}
T {dnb} 75 94 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=rs dir=out}
L 4 80 120 100 120 {}
T {rs} 75 114 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=rsb dir=out}
L 4 80 140 100 140 {}
T {rsb} 75 134 0 1 0.2 0.2 {}
B 5 97.5 157.5 102.5 162.5 {name=strobe dir=out}
L 4 80 160 100 160 {}
T {strobe} 75 154 0 1 0.2 0.2 {}
B 5 97.5 177.5 102.5 182.5 {name=bit dir=out}
L 4 80 180 100 180 {}
T {bit} 75 174 0 1 0.2 0.2 {}
B 5 97.5 197.5 102.5 202.5 {name=chop dir=out}
L 4 80 200 100 200 {}
T {chop} 75 194 0 1 0.2 0.2 {}
