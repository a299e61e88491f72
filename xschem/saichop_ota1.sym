v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
B 4 -140 -180 140 180 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=vdd dir=inout sim_pinnumber=1}
L 4 0 -200 0 -180 {}
T {vdd} 5 -175 0 0 0.15 0.15 {}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout sim_pinnumber=2}
L 4 0 180 0 200 {}
T {vss} 5 160 0 0 0.15 0.15 {}
B 5 -162.5 -122.5 -157.5 -117.5 {name=sump dir=in sim_pinnumber=3}
L 4 -160 -120 -140 -120 {}
T {sump} -135 -126 0 0 0.15 0.15 {}
B 5 -162.5 -82.5 -157.5 -77.5 {name=sumn dir=in sim_pinnumber=4}
L 4 -160 -80 -140 -80 {}
T {sumn} -135 -86 0 0 0.15 0.15 {}
B 5 157.5 -122.5 162.5 -117.5 {name=outp dir=out sim_pinnumber=5}
L 4 140 -120 160 -120 {}
T {outp} 135 -126 0 1 0.15 0.15 {}
B 5 157.5 -82.5 162.5 -77.5 {name=outn dir=out sim_pinnumber=6}
L 4 140 -80 160 -80 {}
T {outn} 135 -86 0 1 0.15 0.15 {}
B 5 -162.5 -22.5 -157.5 -17.5 {name=ibias dir=in sim_pinnumber=7}
L 4 -160 -20 -140 -20 {}
T {ibias} -135 -26 0 0 0.15 0.15 {}
B 5 -162.5 17.5 -157.5 22.5 {name=vrefp dir=in sim_pinnumber=8}
L 4 -160 20 -140 20 {}
T {vrefp} -135 14 0 0 0.15 0.15 {}
B 5 -162.5 57.5 -157.5 62.5 {name=vrefn dir=in sim_pinnumber=9}
L 4 -160 60 -140 60 {}
T {vrefn} -135 54 0 0 0.15 0.15 {}
B 5 -162.5 97.5 -157.5 102.5 {name=s dir=in sim_pinnumber=10}
L 4 -160 100 -140 100 {}
T {s} -135 94 0 0 0.15 0.15 {}
B 5 -162.5 117.5 -157.5 122.5 {name=sb dir=in sim_pinnumber=11}
L 4 -160 120 -140 120 {}
T {sb} -135 114 0 0 0.15 0.15 {}
B 5 -162.5 137.5 -157.5 142.5 {name=t dir=in sim_pinnumber=12}
L 4 -160 140 -140 140 {}
T {t} -135 134 0 0 0.15 0.15 {}
B 5 -162.5 157.5 -157.5 162.5 {name=tb dir=in sim_pinnumber=13}
L 4 -160 160 -140 160 {}
T {tb} -135 154 0 0 0.15 0.15 {}
T {@symname} -60 -20 0 0 0.2 0.2 {}
T {@name} 145 -200 0 0 0.2 0.2 {}
