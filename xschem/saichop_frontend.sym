v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
L 4 -80 -130 80 -130 {}
L 4 -80 130 80 130 {}
L 4 -80 -130 -80 130 {}
L 4 80 -130 80 130 {}
T {@symname} -70 140 0 0 0.3 0.3 {}
T {@name} -70 -160 0 0 0.2 0.2 {}
B 5 -42.5 -152.5 -37.5 -147.5 {name=vdd dir=inout}
L 4 -40 -150 -40 -130 {}
T {vdd} -50 -126 0 0 0.2 0.2 {}
B 5 -2.5 147.5 2.5 152.5 {name=vss dir=inout}
L 4 0 130 0 150 {}
T {vss} -10 112 0 0 0.2 0.2 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=vinp dir=in}
L 4 -100 -110 -80 -110 {}
T {vinp} -75 -116 0 0 0.2 0.2 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=vinn dir=in}
L 4 -100 -90 -80 -90 {}
T {vinn} -75 -96 0 0 0.2 0.2 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=vrefp dir=in}
L 4 -100 -70 -80 -70 {}
T {vrefp} -75 -76 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vrefn dir=in}
L 4 -100 -50 -80 -50 {}
T {vrefn} -75 -56 0 0 0.2 0.2 {}
B 5 -2.5 -152.5 2.5 -147.5 {name=c1lp dir=inout}
L 4 0 -150 0 -130 {}
T {c1lp} -10 -126 0 0 0.2 0.2 {}
B 5 37.5 -152.5 42.5 -147.5 {name=c1ln dir=inout}
L 4 40 -150 40 -130 {}
T {c1ln} 30 -126 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=ich dir=in}
L 4 -100 -30 -80 -30 {}
T {ich} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=ichb dir=in}
L 4 -100 -10 -80 -10 {}
T {ichb} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=icx dir=in}
L 4 -100 10 -80 10 {}
T {icx} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=icxb dir=in}
L 4 -100 30 -80 30 {}
T {icxb} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=dp dir=in}
L 4 -100 50 -80 50 {}
T {dp} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=dpb dir=in}
L 4 -100 70 -80 70 {}
T {dpb} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=dn dir=in}
L 4 -100 90 -80 90 {}
T {dn} -75 84 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=dnb dir=in}
L 4 -100 110 -80 110 {}
T {dnb} -75 104 0 0 0.2 0.2 {}
