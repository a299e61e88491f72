v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
L 4 -80 -40 80 -40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -40 80 40 {}
T {@symname} -70 50 0 0 0.3 0.3 {}
T {@name} -70 -70 0 0 0.2 0.2 {}
B 5 -42.5 -62.5 -37.5 -57.5 {name=vdd dir=inout}
L 4 -40 -60 -40 -40 {}
T {vdd} -50 -36 0 0 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 0 40 0 60 {}
T {vss} -10 22 0 0 0.2 0.2 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vrefp dir=inout}
L 4 0 -60 0 -40 {}
T {vrefp} -10 -36 0 0 0.2 0.2 {}
B 5 37.5 -62.5 42.5 -57.5 {name=vrefn dir=inout}
L 4 40 -60 40 -40 {}
T {vrefn} 30 -36 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vcm dir=out}
L 4 80 -20 100 -20 {}
T {vcm} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=ib1 dir=out}
L 4 80 0 100 0 {}
T {ib1} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=ib2 dir=out}
L 4 80 20 100 20 {}
T {ib2} 75 14 0 1 0.2 0.2 {}
