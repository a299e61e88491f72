v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
T {@symname} -70 110 0 0 0.3 0.3 {}
T {@name} -70 -130 0 0 0.2 0.2 {}
B 5 -42.5 -122.5 -37.5 -117.5 {name=vdd dir=inout}
L 4 -40 -120 -40 -100 {}
T {vdd} -50 -96 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 4 0 100 0 120 {}
T {vss} -10 82 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=sump dir=in}
L 4 -100 -80 -80 -80 {}
T {sump} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=sumn dir=in}
L 4 -100 -60 -80 -60 {}
T {sumn} -75 -66 0 0 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=outp dir=out}
L 4 80 -80 100 -80 {}
T {outp} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=outn dir=out}
L 4 80 -60 100 -60 {}
T {outn} 75 -66 0 1 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=ibias dir=in}
L 4 -100 -40 -80 -40 {}
T {ibias} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vrefp dir=in}
L 4 -100 -20 -80 -20 {}
T {vrefp} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vrefn dir=in}
L 4 -100 0 -80 0 {}
T {vrefn} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=s dir=in}
L 4 -100 20 -80 20 {}
T {s} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=sb dir=in}
L 4 -100 40 -80 40 {}
T {sb} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=t dir=in}
L 4 -100 60 -80 60 {}
T {t} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=tb dir=in}
L 4 -100 80 -80 80 {}
T {tb} -75 74 0 0 0.2 0.2 {}
