v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {saichop stage 1 capacitor array} -400 -200 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 60 0 0 {name=p3 lab=c1lp}
C {iopin.sym} -400 90 0 0 {name=p4 lab=c1ln}
C {iopin.sym} -400 120 0 0 {name=p5 lab=sump}
C {iopin.sym} -400 150 0 0 {name=p6 lab=sumn}
C {iopin.sym} -400 180 0 0 {name=p7 lab=outp}
C {iopin.sym} -400 210 0 0 {name=p8 lab=outn}
C {ipin.sym} -400 240 0 0 {name=p9 lab=vcmi}
C {ipin.sym} -400 270 0 0 {name=p10 lab=s}
C {ipin.sym} -400 300 0 0 {name=p11 lab=sb}
C {ipin.sym} -400 330 0 0 {name=p12 lab=sd}
C {ipin.sym} -400 360 0 0 {name=p13 lab=sdb}
C {ipin.sym} -400 390 0 0 {name=p14 lab=t}
C {ipin.sym} -400 420 0 0 {name=p15 lab=tb}
C {ipin.sym} -400 450 0 0 {name=p16 lab=td}
C {ipin.sym} -400 480 0 0 {name=p17 lab=tdb}
C {ipin.sym} -400 510 0 0 {name=p18 lab=rs}
C {ipin.sym} -400 540 0 0 {name=p19 lab=rsb}
T {C1 top plates} 0 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=c1rp}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=MP1 l=0.2u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -30 0 0 {name=l5 sig_type=std_logic lab=c1rp}
C {lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=sb}
C {lab_pin.sym} 180 30 0 0 {name=l7 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 180 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {C1 top-plate TG: 30u/60u gives 354 ohm at slow, with the input TG 708 ohm against the 800 ohm C1 path} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN2 l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=c1rn}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=s}
C {lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MP2 l=0.2u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 sig_type=std_logic lab=c1rn}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=sb}
C {lab_pin.sym} 980 30 0 0 {name=l15 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 980 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {C1 top-plate TG: 30u/60u gives 354 ohm at slow, with the input TG 708 ohm against the 800 ohm C1 path} 780 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN3 l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=c1rp}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=t}
C {lab_pin.sym} 1620 30 0 0 {name=l19 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 0 0 0 {name=MP3 l=0.2u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 0 {name=l21 sig_type=std_logic lab=c1rp}
C {lab_pin.sym} 1740 0 0 0 {name=l22 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1780 30 0 0 {name=l23 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1780 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {C1 top-plate TG: 30u/60u gives 354 ohm at slow, with the input TG 708 ohm against the 800 ohm C1 path} 1580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MN4 l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l25 sig_type=std_logic lab=c1rn}
C {lab_pin.sym} 2380 0 0 0 {name=l26 sig_type=std_logic lab=t}
C {lab_pin.sym} 2420 30 0 0 {name=l27 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 2420 0 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 0 0 0 {name=MP4 l=0.2u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -30 0 0 {name=l29 sig_type=std_logic lab=c1rn}
C {lab_pin.sym} 2540 0 0 0 {name=l30 sig_type=std_logic lab=tb}
C {lab_pin.sym} 2580 30 0 0 {name=l31 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 2580 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {C1 top-plate TG: 30u/60u gives 354 ohm at slow, with the input TG 708 ohm against the 800 ohm C1 path} 2380 50 0 0 0.2 0.2 {}
T {C3 bottom plates} 0 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN5 l=0.5u w=44u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l33 sig_type=std_logic lab=c3lp}
C {lab_pin.sym} -20 400 0 0 {name=l34 sig_type=std_logic lab=sd}
C {lab_pin.sym} 20 430 0 0 {name=l35 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 400 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 400 0 0 {name=MP5 l=0.2u w=88u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 370 0 0 {name=l37 sig_type=std_logic lab=c3lp}
C {lab_pin.sym} 140 400 0 0 {name=l38 sig_type=std_logic lab=sdb}
C {lab_pin.sym} 180 430 0 0 {name=l39 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 400 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {C3 TG: 44u/88u gives 237 ohm worst over 0.3..0.9 V at slow against 300 ohm} -20 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MN6 l=0.5u w=44u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l41 sig_type=std_logic lab=c3ln}
C {lab_pin.sym} 780 400 0 0 {name=l42 sig_type=std_logic lab=sd}
C {lab_pin.sym} 820 430 0 0 {name=l43 sig_type=std_logic lab=outn}
C {lab_pin.sym} 820 400 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 400 0 0 {name=MP6 l=0.2u w=88u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 370 0 0 {name=l45 sig_type=std_logic lab=c3ln}
C {lab_pin.sym} 940 400 0 0 {name=l46 sig_type=std_logic lab=sdb}
C {lab_pin.sym} 980 430 0 0 {name=l47 sig_type=std_logic lab=outn}
C {lab_pin.sym} 980 400 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {C3 TG: 44u/88u gives 237 ohm worst over 0.3..0.9 V at slow against 300 ohm} 780 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MN7 l=0.5u w=44u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l49 sig_type=std_logic lab=c3lp}
C {lab_pin.sym} 1580 400 0 0 {name=l50 sig_type=std_logic lab=td}
C {lab_pin.sym} 1620 430 0 0 {name=l51 sig_type=std_logic lab=c3ln}
C {lab_pin.sym} 1620 400 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 400 0 0 {name=MP7 l=0.2u w=88u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 370 0 0 {name=l53 sig_type=std_logic lab=c3lp}
C {lab_pin.sym} 1740 400 0 0 {name=l54 sig_type=std_logic lab=tdb}
C {lab_pin.sym} 1780 430 0 0 {name=l55 sig_type=std_logic lab=c3ln}
C {lab_pin.sym} 1780 400 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {C3 TG: 44u/88u gives 237 ohm worst over 0.3..0.9 V at slow against 300 ohm} 1580 450 0 0 0.2 0.2 {}
T {C3 top plates, crossed in T} 0 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MN8 l=0.5u w=44u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l57 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} -20 700 0 0 {name=l58 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 730 0 0 {name=l59 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 20 700 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 700 0 0 {name=MP8 l=0.2u w=88u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 670 0 0 {name=l61 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 140 700 0 0 {name=l62 sig_type=std_logic lab=sb}
C {lab_pin.sym} 180 730 0 0 {name=l63 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 180 700 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {C3 TG: 44u/88u gives 237 ohm worst over 0.3..0.9 V at slow against 300 ohm} -20 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=MN9 l=0.5u w=44u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=l65 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 780 700 0 0 {name=l66 sig_type=std_logic lab=s}
C {lab_pin.sym} 820 730 0 0 {name=l67 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 820 700 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 700 0 0 {name=MP9 l=0.2u w=88u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 670 0 0 {name=l69 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 940 700 0 0 {name=l70 sig_type=std_logic lab=sb}
C {lab_pin.sym} 980 730 0 0 {name=l71 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 980 700 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {C3 TG: 44u/88u gives 237 ohm worst over 0.3..0.9 V at slow against 300 ohm} 780 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 700 0 0 {name=MN10 l=0.5u w=44u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 670 0 0 {name=l73 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 1580 700 0 0 {name=l74 sig_type=std_logic lab=t}
C {lab_pin.sym} 1620 730 0 0 {name=l75 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1620 700 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 700 0 0 {name=MP10 l=0.2u w=88u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 670 0 0 {name=l77 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 1740 700 0 0 {name=l78 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1780 730 0 0 {name=l79 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1780 700 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {C3 TG: 44u/88u gives 237 ohm worst over 0.3..0.9 V at slow against 300 ohm} 1580 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 700 0 0 {name=MN11 l=0.5u w=44u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 670 0 0 {name=l81 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 2380 700 0 0 {name=l82 sig_type=std_logic lab=t}
C {lab_pin.sym} 2420 730 0 0 {name=l83 sig_type=std_logic lab=sump}
C {lab_pin.sym} 2420 700 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 700 0 0 {name=MP11 l=0.2u w=88u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 670 0 0 {name=l85 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 2540 700 0 0 {name=l86 sig_type=std_logic lab=tb}
C {lab_pin.sym} 2580 730 0 0 {name=l87 sig_type=std_logic lab=sump}
C {lab_pin.sym} 2580 700 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {C3 TG: 44u/88u gives 237 ohm worst over 0.3..0.9 V at slow against 300 ohm} 2380 750 0 0 0.2 0.2 {}
T {reset} 0 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MN12 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l89 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 1000 0 0 {name=l90 sig_type=std_logic lab=rs}
C {lab_pin.sym} 20 1030 0 0 {name=l91 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 1000 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1000 0 0 {name=MP12 l=0.2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 970 0 0 {name=l93 sig_type=std_logic lab=outp}
C {lab_pin.sym} 140 1000 0 0 {name=l94 sig_type=std_logic lab=rsb}
C {lab_pin.sym} 180 1030 0 0 {name=l95 sig_type=std_logic lab=outn}
C {lab_pin.sym} 180 1000 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {reset TG: small, reset is held for 32 cycles} -20 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MN13 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l97 sig_type=std_logic lab=sump}
C {lab_pin.sym} 780 1000 0 0 {name=l98 sig_type=std_logic lab=rs}
C {lab_pin.sym} 820 1030 0 0 {name=l99 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 820 1000 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1000 0 0 {name=MP13 l=0.2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 970 0 0 {name=l101 sig_type=std_logic lab=sump}
C {lab_pin.sym} 940 1000 0 0 {name=l102 sig_type=std_logic lab=rsb}
C {lab_pin.sym} 980 1030 0 0 {name=l103 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 980 1000 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {reset TG: small, reset is held for 32 cycles} 780 1050 0 0 0.2 0.2 {}
T {C1p: 3 units of 250 fF} -20 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=C1 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l105 sig_type=std_logic lab=c1rp}
C {lab_pin.sym} 0 1430 0 0 {name=l106 sig_type=std_logic lab=c1lp}
C {sg13g2_pr/cap_cmim.sym} 60 1400 0 0 {name=C2 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 1370 0 0 {name=l107 sig_type=std_logic lab=c1rp}
C {lab_pin.sym} 60 1430 0 0 {name=l108 sig_type=std_logic lab=c1lp}
C {sg13g2_pr/cap_cmim.sym} 120 1400 0 0 {name=C3 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 1370 0 0 {name=l109 sig_type=std_logic lab=c1rp}
C {lab_pin.sym} 120 1430 0 0 {name=l110 sig_type=std_logic lab=c1lp}
T {C2p: 10 units} -20 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=C4 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l111 sig_type=std_logic lab=sump}
C {lab_pin.sym} 0 1630 0 0 {name=l112 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 60 1600 0 0 {name=C5 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 1570 0 0 {name=l113 sig_type=std_logic lab=sump}
C {lab_pin.sym} 60 1630 0 0 {name=l114 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 120 1600 0 0 {name=C6 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 1570 0 0 {name=l115 sig_type=std_logic lab=sump}
C {lab_pin.sym} 120 1630 0 0 {name=l116 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 180 1600 0 0 {name=C7 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 180 1570 0 0 {name=l117 sig_type=std_logic lab=sump}
C {lab_pin.sym} 180 1630 0 0 {name=l118 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 240 1600 0 0 {name=C8 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 1570 0 0 {name=l119 sig_type=std_logic lab=sump}
C {lab_pin.sym} 240 1630 0 0 {name=l120 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 300 1600 0 0 {name=C9 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1570 0 0 {name=l121 sig_type=std_logic lab=sump}
C {lab_pin.sym} 300 1630 0 0 {name=l122 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 360 1600 0 0 {name=C10 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 1570 0 0 {name=l123 sig_type=std_logic lab=sump}
C {lab_pin.sym} 360 1630 0 0 {name=l124 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 420 1600 0 0 {name=C11 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l125 sig_type=std_logic lab=sump}
C {lab_pin.sym} 420 1630 0 0 {name=l126 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 480 1600 0 0 {name=C12 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 1570 0 0 {name=l127 sig_type=std_logic lab=sump}
C {lab_pin.sym} 480 1630 0 0 {name=l128 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 540 1600 0 0 {name=C13 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 540 1570 0 0 {name=l129 sig_type=std_logic lab=sump}
C {lab_pin.sym} 540 1630 0 0 {name=l130 sig_type=std_logic lab=outp}
T {C3p: 20 units} -20 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=C14 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l131 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 0 1830 0 0 {name=l132 sig_type=std_logic lab=c3lp}
C {sg13g2_pr/cap_cmim.sym} 60 1800 0 0 {name=C15 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 1770 0 0 {name=l133 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 60 1830 0 0 {name=l134 sig_type=std_logic lab=c3lp}
C {sg13g2_pr/cap_cmim.sym} 120 1800 0 0 {name=C16 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 1770 0 0 {name=l135 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 120 1830 0 0 {name=l136 sig_type=std_logic lab=c3lp}
C {sg13g2_pr/cap_cmim.sym} 180 1800 0 0 {name=C17 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 180 1770 0 0 {name=l137 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 180 1830 0 0 {name=l138 sig_type=std_logic lab=c3lp}
C {sg13g2_pr/cap_cmim.sym} 240 1800 0 0 {name=C18 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 1770 0 0 {name=l139 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 240 1830 0 0 {name=l140 sig_type=std_logic lab=c3lp}
C {sg13g2_pr/cap_cmim.sym} 300 1800 0 0 {name=C19 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1770 0 0 {name=l141 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 300 1830 0 0 {name=l142 sig_type=std_logic lab=c3lp}
C {sg13g2_pr/cap_cmim.sym} 360 1800 0 0 {name=C20 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 1770 0 0 {name=l143 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 360 1830 0 0 {name=l144 sig_type=std_logic lab=c3lp}
C {sg13g2_pr/cap_cmim.sym} 420 1800 0 0 {name=C21 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l145 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 420 1830 0 0 {name=l146 sig_type=std_logic lab=c3lp}
C {sg13g2_pr/cap_cmim.sym} 480 1800 0 0 {name=C22 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 1770 0 0 {name=l147 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 480 1830 0 0 {name=l148 sig_type=std_logic lab=c3lp}
C {sg13g2_pr/cap_cmim.sym} 540 1800 0 0 {name=C23 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 540 1770 0 0 {name=l149 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 540 1830 0 0 {name=l150 sig_type=std_logic lab=c3lp}
C {sg13g2_pr/cap_cmim.sym} 0 1900 0 0 {name=C24 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1870 0 0 {name=l151 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 0 1930 0 0 {name=l152 sig_type=std_logic lab=c3lp}
C {sg13g2_pr/cap_cmim.sym} 60 1900 0 0 {name=C25 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 1870 0 0 {name=l153 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 60 1930 0 0 {name=l154 sig_type=std_logic lab=c3lp}
C {sg13g2_pr/cap_cmim.sym} 120 1900 0 0 {name=C26 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 1870 0 0 {name=l155 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 120 1930 0 0 {name=l156 sig_type=std_logic lab=c3lp}
C {sg13g2_pr/cap_cmim.sym} 180 1900 0 0 {name=C27 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 180 1870 0 0 {name=l157 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 180 1930 0 0 {name=l158 sig_type=std_logic lab=c3lp}
C {sg13g2_pr/cap_cmim.sym} 240 1900 0 0 {name=C28 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 1870 0 0 {name=l159 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 240 1930 0 0 {name=l160 sig_type=std_logic lab=c3lp}
C {sg13g2_pr/cap_cmim.sym} 300 1900 0 0 {name=C29 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1870 0 0 {name=l161 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 300 1930 0 0 {name=l162 sig_type=std_logic lab=c3lp}
C {sg13g2_pr/cap_cmim.sym} 360 1900 0 0 {name=C30 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 1870 0 0 {name=l163 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 360 1930 0 0 {name=l164 sig_type=std_logic lab=c3lp}
C {sg13g2_pr/cap_cmim.sym} 420 1900 0 0 {name=C31 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 1870 0 0 {name=l165 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 420 1930 0 0 {name=l166 sig_type=std_logic lab=c3lp}
C {sg13g2_pr/cap_cmim.sym} 480 1900 0 0 {name=C32 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 1870 0 0 {name=l167 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 480 1930 0 0 {name=l168 sig_type=std_logic lab=c3lp}
C {sg13g2_pr/cap_cmim.sym} 540 1900 0 0 {name=C33 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 540 1870 0 0 {name=l169 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 540 1930 0 0 {name=l170 sig_type=std_logic lab=c3lp}
T {C1n: 3 units of 250 fF} -20 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2200 0 0 {name=C34 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2170 0 0 {name=l171 sig_type=std_logic lab=c1rn}
C {lab_pin.sym} 0 2230 0 0 {name=l172 sig_type=std_logic lab=c1ln}
C {sg13g2_pr/cap_cmim.sym} 60 2200 0 0 {name=C35 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 2170 0 0 {name=l173 sig_type=std_logic lab=c1rn}
C {lab_pin.sym} 60 2230 0 0 {name=l174 sig_type=std_logic lab=c1ln}
C {sg13g2_pr/cap_cmim.sym} 120 2200 0 0 {name=C36 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 2170 0 0 {name=l175 sig_type=std_logic lab=c1rn}
C {lab_pin.sym} 120 2230 0 0 {name=l176 sig_type=std_logic lab=c1ln}
T {C2n: 10 units} -20 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2400 0 0 {name=C37 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=l177 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 0 2430 0 0 {name=l178 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 60 2400 0 0 {name=C38 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 2370 0 0 {name=l179 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 60 2430 0 0 {name=l180 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 120 2400 0 0 {name=C39 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 2370 0 0 {name=l181 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 120 2430 0 0 {name=l182 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 180 2400 0 0 {name=C40 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 180 2370 0 0 {name=l183 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 180 2430 0 0 {name=l184 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 240 2400 0 0 {name=C41 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 2370 0 0 {name=l185 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 240 2430 0 0 {name=l186 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 300 2400 0 0 {name=C42 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 2370 0 0 {name=l187 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 300 2430 0 0 {name=l188 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 360 2400 0 0 {name=C43 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 2370 0 0 {name=l189 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 360 2430 0 0 {name=l190 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 420 2400 0 0 {name=C44 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 2370 0 0 {name=l191 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 420 2430 0 0 {name=l192 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 480 2400 0 0 {name=C45 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 2370 0 0 {name=l193 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 480 2430 0 0 {name=l194 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 540 2400 0 0 {name=C46 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 540 2370 0 0 {name=l195 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 540 2430 0 0 {name=l196 sig_type=std_logic lab=outn}
T {C3n: 20 units} -20 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2600 0 0 {name=C47 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2570 0 0 {name=l197 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 0 2630 0 0 {name=l198 sig_type=std_logic lab=c3ln}
C {sg13g2_pr/cap_cmim.sym} 60 2600 0 0 {name=C48 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 2570 0 0 {name=l199 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 60 2630 0 0 {name=l200 sig_type=std_logic lab=c3ln}
C {sg13g2_pr/cap_cmim.sym} 120 2600 0 0 {name=C49 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 2570 0 0 {name=l201 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 120 2630 0 0 {name=l202 sig_type=std_logic lab=c3ln}
C {sg13g2_pr/cap_cmim.sym} 180 2600 0 0 {name=C50 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 180 2570 0 0 {name=l203 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 180 2630 0 0 {name=l204 sig_type=std_logic lab=c3ln}
C {sg13g2_pr/cap_cmim.sym} 240 2600 0 0 {name=C51 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 2570 0 0 {name=l205 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 240 2630 0 0 {name=l206 sig_type=std_logic lab=c3ln}
C {sg13g2_pr/cap_cmim.sym} 300 2600 0 0 {name=C52 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 2570 0 0 {name=l207 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 300 2630 0 0 {name=l208 sig_type=std_logic lab=c3ln}
C {sg13g2_pr/cap_cmim.sym} 360 2600 0 0 {name=C53 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 2570 0 0 {name=l209 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 360 2630 0 0 {name=l210 sig_type=std_logic lab=c3ln}
C {sg13g2_pr/cap_cmim.sym} 420 2600 0 0 {name=C54 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 2570 0 0 {name=l211 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 420 2630 0 0 {name=l212 sig_type=std_logic lab=c3ln}
C {sg13g2_pr/cap_cmim.sym} 480 2600 0 0 {name=C55 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 2570 0 0 {name=l213 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 480 2630 0 0 {name=l214 sig_type=std_logic lab=c3ln}
C {sg13g2_pr/cap_cmim.sym} 540 2600 0 0 {name=C56 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 540 2570 0 0 {name=l215 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 540 2630 0 0 {name=l216 sig_type=std_logic lab=c3ln}
C {sg13g2_pr/cap_cmim.sym} 0 2700 0 0 {name=C57 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2670 0 0 {name=l217 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 0 2730 0 0 {name=l218 sig_type=std_logic lab=c3ln}
C {sg13g2_pr/cap_cmim.sym} 60 2700 0 0 {name=C58 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 2670 0 0 {name=l219 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 60 2730 0 0 {name=l220 sig_type=std_logic lab=c3ln}
C {sg13g2_pr/cap_cmim.sym} 120 2700 0 0 {name=C59 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 2670 0 0 {name=l221 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 120 2730 0 0 {name=l222 sig_type=std_logic lab=c3ln}
C {sg13g2_pr/cap_cmim.sym} 180 2700 0 0 {name=C60 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 180 2670 0 0 {name=l223 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 180 2730 0 0 {name=l224 sig_type=std_logic lab=c3ln}
C {sg13g2_pr/cap_cmim.sym} 240 2700 0 0 {name=C61 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 2670 0 0 {name=l225 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 240 2730 0 0 {name=l226 sig_type=std_logic lab=c3ln}
C {sg13g2_pr/cap_cmim.sym} 300 2700 0 0 {name=C62 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 2670 0 0 {name=l227 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 300 2730 0 0 {name=l228 sig_type=std_logic lab=c3ln}
C {sg13g2_pr/cap_cmim.sym} 360 2700 0 0 {name=C63 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 2670 0 0 {name=l229 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 360 2730 0 0 {name=l230 sig_type=std_logic lab=c3ln}
C {sg13g2_pr/cap_cmim.sym} 420 2700 0 0 {name=C64 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 2670 0 0 {name=l231 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 420 2730 0 0 {name=l232 sig_type=std_logic lab=c3ln}
C {sg13g2_pr/cap_cmim.sym} 480 2700 0 0 {name=C65 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 2670 0 0 {name=l233 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 480 2730 0 0 {name=l234 sig_type=std_logic lab=c3ln}
C {sg13g2_pr/cap_cmim.sym} 540 2700 0 0 {name=C66 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 540 2670 0 0 {name=l235 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 540 2730 0 0 {name=l236 sig_type=std_logic lab=c3ln}
