v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {saichop stage 2 capacitor array} -400 -200 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 90 0 0 {name=p4 lab=inn}
C {iopin.sym} -400 120 0 0 {name=p5 lab=sump}
C {iopin.sym} -400 150 0 0 {name=p6 lab=sumn}
C {iopin.sym} -400 180 0 0 {name=p7 lab=outp}
C {iopin.sym} -400 210 0 0 {name=p8 lab=outn}
C {ipin.sym} -400 240 0 0 {name=p9 lab=vcmi}
C {ipin.sym} -400 270 0 0 {name=p10 lab=vcm}
C {ipin.sym} -400 300 0 0 {name=p11 lab=vrefp}
C {ipin.sym} -400 330 0 0 {name=p12 lab=vrefn}
C {ipin.sym} -400 360 0 0 {name=p13 lab=s}
C {ipin.sym} -400 390 0 0 {name=p14 lab=sb}
C {ipin.sym} -400 420 0 0 {name=p15 lab=sd}
C {ipin.sym} -400 450 0 0 {name=p16 lab=sdb}
C {ipin.sym} -400 480 0 0 {name=p17 lab=t}
C {ipin.sym} -400 510 0 0 {name=p18 lab=tb}
C {ipin.sym} -400 540 0 0 {name=p19 lab=td}
C {ipin.sym} -400 570 0 0 {name=p20 lab=tdb}
C {ipin.sym} -400 600 0 0 {name=p21 lab=dp}
C {ipin.sym} -400 630 0 0 {name=p22 lab=dpb}
C {ipin.sym} -400 660 0 0 {name=p23 lab=dn}
C {ipin.sym} -400 690 0 0 {name=p24 lab=dnb}
C {ipin.sym} -400 720 0 0 {name=p25 lab=rs}
C {ipin.sym} -400 750 0 0 {name=p26 lab=rsb}
T {C1b bottom plates} 0 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=b1lp}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=sd}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=MP1 l=0.2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -30 0 0 {name=l5 sig_type=std_logic lab=b1lp}
C {lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=sdb}
C {lab_pin.sym} 180 30 0 0 {name=l7 sig_type=std_logic lab=inp}
C {lab_pin.sym} 180 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {stage 2 TG: 4u/8u, 2.8 kohm worst at slow, so R*C stays under 0.5 ns with 125 fF} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=b1ln}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=sd}
C {lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=inn}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MP2 l=0.2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 sig_type=std_logic lab=b1ln}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=sdb}
C {lab_pin.sym} 980 30 0 0 {name=l15 sig_type=std_logic lab=inn}
C {lab_pin.sym} 980 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {stage 2 TG: 4u/8u, 2.8 kohm worst at slow, so R*C stays under 0.5 ns with 125 fF} 780 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=b1lp}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=td}
C {lab_pin.sym} 1620 30 0 0 {name=l19 sig_type=std_logic lab=b1ln}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 0 0 0 {name=MP3 l=0.2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 0 {name=l21 sig_type=std_logic lab=b1lp}
C {lab_pin.sym} 1740 0 0 0 {name=l22 sig_type=std_logic lab=tdb}
C {lab_pin.sym} 1780 30 0 0 {name=l23 sig_type=std_logic lab=b1ln}
C {lab_pin.sym} 1780 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {stage 2 TG: 4u/8u, 2.8 kohm worst at slow, so R*C stays under 0.5 ns with 125 fF} 1580 50 0 0 0.2 0.2 {}
T {Cdb bottom plates} 0 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 sig_type=std_logic lab=bdlp}
C {lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=sd}
C {lab_pin.sym} 20 330 0 0 {name=l27 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 300 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 300 0 0 {name=MP4 l=0.2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 270 0 0 {name=l29 sig_type=std_logic lab=bdlp}
C {lab_pin.sym} 140 300 0 0 {name=l30 sig_type=std_logic lab=sdb}
C {lab_pin.sym} 180 330 0 0 {name=l31 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 180 300 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {stage 2 TG: 4u/8u, 2.8 kohm worst at slow, so R*C stays under 0.5 ns with 125 fF} -20 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MN5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l33 sig_type=std_logic lab=bdln}
C {lab_pin.sym} 780 300 0 0 {name=l34 sig_type=std_logic lab=sd}
C {lab_pin.sym} 820 330 0 0 {name=l35 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 820 300 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 300 0 0 {name=MP5 l=0.2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 270 0 0 {name=l37 sig_type=std_logic lab=bdln}
C {lab_pin.sym} 940 300 0 0 {name=l38 sig_type=std_logic lab=sdb}
C {lab_pin.sym} 980 330 0 0 {name=l39 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 980 300 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {stage 2 TG: 4u/8u, 2.8 kohm worst at slow, so R*C stays under 0.5 ns with 125 fF} 780 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MN6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l41 sig_type=std_logic lab=bdlp}
C {lab_pin.sym} 1580 300 0 0 {name=l42 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1620 330 0 0 {name=l43 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1620 300 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 300 0 0 {name=MP6 l=0.2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 270 0 0 {name=l45 sig_type=std_logic lab=bdlp}
C {lab_pin.sym} 1740 300 0 0 {name=l46 sig_type=std_logic lab=dpb}
C {lab_pin.sym} 1780 330 0 0 {name=l47 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1780 300 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {stage 2 TG: 4u/8u, 2.8 kohm worst at slow, so R*C stays under 0.5 ns with 125 fF} 1580 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MN7 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l49 sig_type=std_logic lab=bdln}
C {lab_pin.sym} 2380 300 0 0 {name=l50 sig_type=std_logic lab=dp}
C {lab_pin.sym} 2420 330 0 0 {name=l51 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 2420 300 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 300 0 0 {name=MP7 l=0.2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 270 0 0 {name=l53 sig_type=std_logic lab=bdln}
C {lab_pin.sym} 2540 300 0 0 {name=l54 sig_type=std_logic lab=dpb}
C {lab_pin.sym} 2580 330 0 0 {name=l55 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 2580 300 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {stage 2 TG: 4u/8u, 2.8 kohm worst at slow, so R*C stays under 0.5 ns with 125 fF} 2380 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 300 0 0 {name=MN8 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 270 0 0 {name=l57 sig_type=std_logic lab=bdlp}
C {lab_pin.sym} 3180 300 0 0 {name=l58 sig_type=std_logic lab=dn}
C {lab_pin.sym} 3220 330 0 0 {name=l59 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 3220 300 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 300 0 0 {name=MP8 l=0.2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 270 0 0 {name=l61 sig_type=std_logic lab=bdlp}
C {lab_pin.sym} 3340 300 0 0 {name=l62 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 3380 330 0 0 {name=l63 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 3380 300 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {stage 2 TG: 4u/8u, 2.8 kohm worst at slow, so R*C stays under 0.5 ns with 125 fF} 3180 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 300 0 0 {name=MN9 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 270 0 0 {name=l65 sig_type=std_logic lab=bdln}
C {lab_pin.sym} 3980 300 0 0 {name=l66 sig_type=std_logic lab=dn}
C {lab_pin.sym} 4020 330 0 0 {name=l67 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 4020 300 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 300 0 0 {name=MP9 l=0.2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 270 0 0 {name=l69 sig_type=std_logic lab=bdln}
C {lab_pin.sym} 4140 300 0 0 {name=l70 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 4180 330 0 0 {name=l71 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 4180 300 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {stage 2 TG: 4u/8u, 2.8 kohm worst at slow, so R*C stays under 0.5 ns with 125 fF} 3980 350 0 0 0.2 0.2 {}
T {C1b and Cdb top plates} 0 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN10 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l73 sig_type=std_logic lab=b1rp}
C {lab_pin.sym} -20 600 0 0 {name=l74 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 630 0 0 {name=l75 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 20 600 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 600 0 0 {name=MP10 l=0.2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 570 0 0 {name=l77 sig_type=std_logic lab=b1rp}
C {lab_pin.sym} 140 600 0 0 {name=l78 sig_type=std_logic lab=sb}
C {lab_pin.sym} 180 630 0 0 {name=l79 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 180 600 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {stage 2 TG: 4u/8u, 2.8 kohm worst at slow, so R*C stays under 0.5 ns with 125 fF} -20 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MN11 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l81 sig_type=std_logic lab=b1rn}
C {lab_pin.sym} 780 600 0 0 {name=l82 sig_type=std_logic lab=s}
C {lab_pin.sym} 820 630 0 0 {name=l83 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 820 600 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 600 0 0 {name=MP11 l=0.2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 570 0 0 {name=l85 sig_type=std_logic lab=b1rn}
C {lab_pin.sym} 940 600 0 0 {name=l86 sig_type=std_logic lab=sb}
C {lab_pin.sym} 980 630 0 0 {name=l87 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 980 600 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {stage 2 TG: 4u/8u, 2.8 kohm worst at slow, so R*C stays under 0.5 ns with 125 fF} 780 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MN12 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l89 sig_type=std_logic lab=b1rp}
C {lab_pin.sym} 1580 600 0 0 {name=l90 sig_type=std_logic lab=t}
C {lab_pin.sym} 1620 630 0 0 {name=l91 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1620 600 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 600 0 0 {name=MP12 l=0.2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 570 0 0 {name=l93 sig_type=std_logic lab=b1rp}
C {lab_pin.sym} 1740 600 0 0 {name=l94 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1780 630 0 0 {name=l95 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1780 600 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {stage 2 TG: 4u/8u, 2.8 kohm worst at slow, so R*C stays under 0.5 ns with 125 fF} 1580 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MN13 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l97 sig_type=std_logic lab=b1rn}
C {lab_pin.sym} 2380 600 0 0 {name=l98 sig_type=std_logic lab=t}
C {lab_pin.sym} 2420 630 0 0 {name=l99 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 2420 600 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 600 0 0 {name=MP13 l=0.2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 570 0 0 {name=l101 sig_type=std_logic lab=b1rn}
C {lab_pin.sym} 2540 600 0 0 {name=l102 sig_type=std_logic lab=tb}
C {lab_pin.sym} 2580 630 0 0 {name=l103 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 2580 600 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {stage 2 TG: 4u/8u, 2.8 kohm worst at slow, so R*C stays under 0.5 ns with 125 fF} 2380 650 0 0 0.2 0.2 {}
T {C3 bottom plates} 0 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MN14 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l105 sig_type=std_logic lab=c3lp}
C {lab_pin.sym} -20 1000 0 0 {name=l106 sig_type=std_logic lab=sd}
C {lab_pin.sym} 20 1030 0 0 {name=l107 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 1000 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1000 0 0 {name=MP14 l=0.2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 970 0 0 {name=l109 sig_type=std_logic lab=c3lp}
C {lab_pin.sym} 140 1000 0 0 {name=l110 sig_type=std_logic lab=sdb}
C {lab_pin.sym} 180 1030 0 0 {name=l111 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 1000 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {C3b TG: 8u/16u, 1.4 kohm worst at slow, about 1 ns with 600 fF} -20 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MN15 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l113 sig_type=std_logic lab=c3ln}
C {lab_pin.sym} 780 1000 0 0 {name=l114 sig_type=std_logic lab=sd}
C {lab_pin.sym} 820 1030 0 0 {name=l115 sig_type=std_logic lab=outn}
C {lab_pin.sym} 820 1000 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1000 0 0 {name=MP15 l=0.2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 970 0 0 {name=l117 sig_type=std_logic lab=c3ln}
C {lab_pin.sym} 940 1000 0 0 {name=l118 sig_type=std_logic lab=sdb}
C {lab_pin.sym} 980 1030 0 0 {name=l119 sig_type=std_logic lab=outn}
C {lab_pin.sym} 980 1000 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {C3b TG: 8u/16u, 1.4 kohm worst at slow, about 1 ns with 600 fF} 780 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=MN16 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l121 sig_type=std_logic lab=c3lp}
C {lab_pin.sym} 1580 1000 0 0 {name=l122 sig_type=std_logic lab=td}
C {lab_pin.sym} 1620 1030 0 0 {name=l123 sig_type=std_logic lab=c3ln}
C {lab_pin.sym} 1620 1000 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1000 0 0 {name=MP16 l=0.2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 970 0 0 {name=l125 sig_type=std_logic lab=c3lp}
C {lab_pin.sym} 1740 1000 0 0 {name=l126 sig_type=std_logic lab=tdb}
C {lab_pin.sym} 1780 1030 0 0 {name=l127 sig_type=std_logic lab=c3ln}
C {lab_pin.sym} 1780 1000 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {C3b TG: 8u/16u, 1.4 kohm worst at slow, about 1 ns with 600 fF} 1580 1050 0 0 0.2 0.2 {}
T {C3 top plates, crossed in T} 0 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MN17 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l129 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} -20 1300 0 0 {name=l130 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 1330 0 0 {name=l131 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 20 1300 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1300 0 0 {name=MP17 l=0.2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1270 0 0 {name=l133 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 140 1300 0 0 {name=l134 sig_type=std_logic lab=sb}
C {lab_pin.sym} 180 1330 0 0 {name=l135 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 180 1300 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {C3b TG: 8u/16u, 1.4 kohm worst at slow, about 1 ns with 600 fF} -20 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1300 0 0 {name=MN18 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 0 {name=l137 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 780 1300 0 0 {name=l138 sig_type=std_logic lab=s}
C {lab_pin.sym} 820 1330 0 0 {name=l139 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 820 1300 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1300 0 0 {name=MP18 l=0.2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1270 0 0 {name=l141 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 940 1300 0 0 {name=l142 sig_type=std_logic lab=sb}
C {lab_pin.sym} 980 1330 0 0 {name=l143 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 980 1300 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {C3b TG: 8u/16u, 1.4 kohm worst at slow, about 1 ns with 600 fF} 780 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1300 0 0 {name=MN19 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 0 {name=l145 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 1580 1300 0 0 {name=l146 sig_type=std_logic lab=t}
C {lab_pin.sym} 1620 1330 0 0 {name=l147 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1620 1300 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1300 0 0 {name=MP19 l=0.2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1270 0 0 {name=l149 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 1740 1300 0 0 {name=l150 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1780 1330 0 0 {name=l151 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1780 1300 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {C3b TG: 8u/16u, 1.4 kohm worst at slow, about 1 ns with 600 fF} 1580 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1300 0 0 {name=MN20 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1270 0 0 {name=l153 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 2380 1300 0 0 {name=l154 sig_type=std_logic lab=t}
C {lab_pin.sym} 2420 1330 0 0 {name=l155 sig_type=std_logic lab=sump}
C {lab_pin.sym} 2420 1300 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 1300 0 0 {name=MP20 l=0.2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 1270 0 0 {name=l157 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 2540 1300 0 0 {name=l158 sig_type=std_logic lab=tb}
C {lab_pin.sym} 2580 1330 0 0 {name=l159 sig_type=std_logic lab=sump}
C {lab_pin.sym} 2580 1300 0 0 {name=l160 sig_type=std_logic lab=vdd}
T {C3b TG: 8u/16u, 1.4 kohm worst at slow, about 1 ns with 600 fF} 2380 1350 0 0 0.2 0.2 {}
T {reset} 0 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MN21 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l161 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 1600 0 0 {name=l162 sig_type=std_logic lab=rs}
C {lab_pin.sym} 20 1630 0 0 {name=l163 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 1600 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1600 0 0 {name=MP21 l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1570 0 0 {name=l165 sig_type=std_logic lab=outp}
C {lab_pin.sym} 140 1600 0 0 {name=l166 sig_type=std_logic lab=rsb}
C {lab_pin.sym} 180 1630 0 0 {name=l167 sig_type=std_logic lab=outn}
C {lab_pin.sym} 180 1600 0 0 {name=l168 sig_type=std_logic lab=vdd}
T {reset TG: small, reset is held for 32 cycles} -20 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1600 0 0 {name=MN22 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l169 sig_type=std_logic lab=sump}
C {lab_pin.sym} 780 1600 0 0 {name=l170 sig_type=std_logic lab=rs}
C {lab_pin.sym} 820 1630 0 0 {name=l171 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 820 1600 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1600 0 0 {name=MP22 l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1570 0 0 {name=l173 sig_type=std_logic lab=sump}
C {lab_pin.sym} 940 1600 0 0 {name=l174 sig_type=std_logic lab=rsb}
C {lab_pin.sym} 980 1630 0 0 {name=l175 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 980 1600 0 0 {name=l176 sig_type=std_logic lab=vdd}
T {reset TG: small, reset is held for 32 cycles} 780 1650 0 0 0.2 0.2 {}
T {C1bp: 5 units of 25 fF} -20 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2000 0 0 {name=C1 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=l177 sig_type=std_logic lab=b1rp}
C {lab_pin.sym} 0 2030 0 0 {name=l178 sig_type=std_logic lab=b1lp}
C {sg13g2_pr/cap_cmim.sym} 60 2000 0 0 {name=C2 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 1970 0 0 {name=l179 sig_type=std_logic lab=b1rp}
C {lab_pin.sym} 60 2030 0 0 {name=l180 sig_type=std_logic lab=b1lp}
C {sg13g2_pr/cap_cmim.sym} 120 2000 0 0 {name=C3 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 1970 0 0 {name=l181 sig_type=std_logic lab=b1rp}
C {lab_pin.sym} 120 2030 0 0 {name=l182 sig_type=std_logic lab=b1lp}
C {sg13g2_pr/cap_cmim.sym} 180 2000 0 0 {name=C4 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 180 1970 0 0 {name=l183 sig_type=std_logic lab=b1rp}
C {lab_pin.sym} 180 2030 0 0 {name=l184 sig_type=std_logic lab=b1lp}
C {sg13g2_pr/cap_cmim.sym} 240 2000 0 0 {name=C5 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 1970 0 0 {name=l185 sig_type=std_logic lab=b1rp}
C {lab_pin.sym} 240 2030 0 0 {name=l186 sig_type=std_logic lab=b1lp}
T {Cdbp: 3 units} 680 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 2000 0 0 {name=C6 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 1970 0 0 {name=l187 sig_type=std_logic lab=b1rp}
C {lab_pin.sym} 700 2030 0 0 {name=l188 sig_type=std_logic lab=bdlp}
C {sg13g2_pr/cap_cmim.sym} 760 2000 0 0 {name=C7 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 760 1970 0 0 {name=l189 sig_type=std_logic lab=b1rp}
C {lab_pin.sym} 760 2030 0 0 {name=l190 sig_type=std_logic lab=bdlp}
C {sg13g2_pr/cap_cmim.sym} 820 2000 0 0 {name=C8 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 820 1970 0 0 {name=l191 sig_type=std_logic lab=b1rp}
C {lab_pin.sym} 820 2030 0 0 {name=l192 sig_type=std_logic lab=bdlp}
T {C2bp: 12 units} -20 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2200 0 0 {name=C9 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2170 0 0 {name=l193 sig_type=std_logic lab=sump}
C {lab_pin.sym} 0 2230 0 0 {name=l194 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 60 2200 0 0 {name=C10 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 2170 0 0 {name=l195 sig_type=std_logic lab=sump}
C {lab_pin.sym} 60 2230 0 0 {name=l196 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 120 2200 0 0 {name=C11 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 2170 0 0 {name=l197 sig_type=std_logic lab=sump}
C {lab_pin.sym} 120 2230 0 0 {name=l198 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 180 2200 0 0 {name=C12 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 180 2170 0 0 {name=l199 sig_type=std_logic lab=sump}
C {lab_pin.sym} 180 2230 0 0 {name=l200 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 240 2200 0 0 {name=C13 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 2170 0 0 {name=l201 sig_type=std_logic lab=sump}
C {lab_pin.sym} 240 2230 0 0 {name=l202 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 300 2200 0 0 {name=C14 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 2170 0 0 {name=l203 sig_type=std_logic lab=sump}
C {lab_pin.sym} 300 2230 0 0 {name=l204 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 360 2200 0 0 {name=C15 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 2170 0 0 {name=l205 sig_type=std_logic lab=sump}
C {lab_pin.sym} 360 2230 0 0 {name=l206 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 420 2200 0 0 {name=C16 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 2170 0 0 {name=l207 sig_type=std_logic lab=sump}
C {lab_pin.sym} 420 2230 0 0 {name=l208 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 480 2200 0 0 {name=C17 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 2170 0 0 {name=l209 sig_type=std_logic lab=sump}
C {lab_pin.sym} 480 2230 0 0 {name=l210 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 540 2200 0 0 {name=C18 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 540 2170 0 0 {name=l211 sig_type=std_logic lab=sump}
C {lab_pin.sym} 540 2230 0 0 {name=l212 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 0 2300 0 0 {name=C19 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2270 0 0 {name=l213 sig_type=std_logic lab=sump}
C {lab_pin.sym} 0 2330 0 0 {name=l214 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 60 2300 0 0 {name=C20 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 2270 0 0 {name=l215 sig_type=std_logic lab=sump}
C {lab_pin.sym} 60 2330 0 0 {name=l216 sig_type=std_logic lab=outp}
T {C3bp: 24 units} -20 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2500 0 0 {name=C21 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2470 0 0 {name=l217 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 0 2530 0 0 {name=l218 sig_type=std_logic lab=c3lp}
C {sg13g2_pr/cap_cmim.sym} 60 2500 0 0 {name=C22 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 2470 0 0 {name=l219 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 60 2530 0 0 {name=l220 sig_type=std_logic lab=c3lp}
C {sg13g2_pr/cap_cmim.sym} 120 2500 0 0 {name=C23 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 2470 0 0 {name=l221 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 120 2530 0 0 {name=l222 sig_type=std_logic lab=c3lp}
C {sg13g2_pr/cap_cmim.sym} 180 2500 0 0 {name=C24 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 180 2470 0 0 {name=l223 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 180 2530 0 0 {name=l224 sig_type=std_logic lab=c3lp}
C {sg13g2_pr/cap_cmim.sym} 240 2500 0 0 {name=C25 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 2470 0 0 {name=l225 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 240 2530 0 0 {name=l226 sig_type=std_logic lab=c3lp}
C {sg13g2_pr/cap_cmim.sym} 300 2500 0 0 {name=C26 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 2470 0 0 {name=l227 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 300 2530 0 0 {name=l228 sig_type=std_logic lab=c3lp}
C {sg13g2_pr/cap_cmim.sym} 360 2500 0 0 {name=C27 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 2470 0 0 {name=l229 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 360 2530 0 0 {name=l230 sig_type=std_logic lab=c3lp}
C {sg13g2_pr/cap_cmim.sym} 420 2500 0 0 {name=C28 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 2470 0 0 {name=l231 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 420 2530 0 0 {name=l232 sig_type=std_logic lab=c3lp}
C {sg13g2_pr/cap_cmim.sym} 480 2500 0 0 {name=C29 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 2470 0 0 {name=l233 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 480 2530 0 0 {name=l234 sig_type=std_logic lab=c3lp}
C {sg13g2_pr/cap_cmim.sym} 540 2500 0 0 {name=C30 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 540 2470 0 0 {name=l235 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 540 2530 0 0 {name=l236 sig_type=std_logic lab=c3lp}
C {sg13g2_pr/cap_cmim.sym} 0 2600 0 0 {name=C31 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2570 0 0 {name=l237 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 0 2630 0 0 {name=l238 sig_type=std_logic lab=c3lp}
C {sg13g2_pr/cap_cmim.sym} 60 2600 0 0 {name=C32 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 2570 0 0 {name=l239 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 60 2630 0 0 {name=l240 sig_type=std_logic lab=c3lp}
C {sg13g2_pr/cap_cmim.sym} 120 2600 0 0 {name=C33 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 2570 0 0 {name=l241 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 120 2630 0 0 {name=l242 sig_type=std_logic lab=c3lp}
C {sg13g2_pr/cap_cmim.sym} 180 2600 0 0 {name=C34 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 180 2570 0 0 {name=l243 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 180 2630 0 0 {name=l244 sig_type=std_logic lab=c3lp}
C {sg13g2_pr/cap_cmim.sym} 240 2600 0 0 {name=C35 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 2570 0 0 {name=l245 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 240 2630 0 0 {name=l246 sig_type=std_logic lab=c3lp}
C {sg13g2_pr/cap_cmim.sym} 300 2600 0 0 {name=C36 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 2570 0 0 {name=l247 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 300 2630 0 0 {name=l248 sig_type=std_logic lab=c3lp}
C {sg13g2_pr/cap_cmim.sym} 360 2600 0 0 {name=C37 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 2570 0 0 {name=l249 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 360 2630 0 0 {name=l250 sig_type=std_logic lab=c3lp}
C {sg13g2_pr/cap_cmim.sym} 420 2600 0 0 {name=C38 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 2570 0 0 {name=l251 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 420 2630 0 0 {name=l252 sig_type=std_logic lab=c3lp}
C {sg13g2_pr/cap_cmim.sym} 480 2600 0 0 {name=C39 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 2570 0 0 {name=l253 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 480 2630 0 0 {name=l254 sig_type=std_logic lab=c3lp}
C {sg13g2_pr/cap_cmim.sym} 540 2600 0 0 {name=C40 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 540 2570 0 0 {name=l255 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 540 2630 0 0 {name=l256 sig_type=std_logic lab=c3lp}
C {sg13g2_pr/cap_cmim.sym} 0 2700 0 0 {name=C41 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2670 0 0 {name=l257 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 0 2730 0 0 {name=l258 sig_type=std_logic lab=c3lp}
C {sg13g2_pr/cap_cmim.sym} 60 2700 0 0 {name=C42 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 2670 0 0 {name=l259 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 60 2730 0 0 {name=l260 sig_type=std_logic lab=c3lp}
C {sg13g2_pr/cap_cmim.sym} 120 2700 0 0 {name=C43 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 2670 0 0 {name=l261 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 120 2730 0 0 {name=l262 sig_type=std_logic lab=c3lp}
C {sg13g2_pr/cap_cmim.sym} 180 2700 0 0 {name=C44 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 180 2670 0 0 {name=l263 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 180 2730 0 0 {name=l264 sig_type=std_logic lab=c3lp}
T {C1bn: 5 units of 25 fF} -20 2830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2900 0 0 {name=C45 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2870 0 0 {name=l265 sig_type=std_logic lab=b1rn}
C {lab_pin.sym} 0 2930 0 0 {name=l266 sig_type=std_logic lab=b1ln}
C {sg13g2_pr/cap_cmim.sym} 60 2900 0 0 {name=C46 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 2870 0 0 {name=l267 sig_type=std_logic lab=b1rn}
C {lab_pin.sym} 60 2930 0 0 {name=l268 sig_type=std_logic lab=b1ln}
C {sg13g2_pr/cap_cmim.sym} 120 2900 0 0 {name=C47 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 2870 0 0 {name=l269 sig_type=std_logic lab=b1rn}
C {lab_pin.sym} 120 2930 0 0 {name=l270 sig_type=std_logic lab=b1ln}
C {sg13g2_pr/cap_cmim.sym} 180 2900 0 0 {name=C48 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 180 2870 0 0 {name=l271 sig_type=std_logic lab=b1rn}
C {lab_pin.sym} 180 2930 0 0 {name=l272 sig_type=std_logic lab=b1ln}
C {sg13g2_pr/cap_cmim.sym} 240 2900 0 0 {name=C49 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 2870 0 0 {name=l273 sig_type=std_logic lab=b1rn}
C {lab_pin.sym} 240 2930 0 0 {name=l274 sig_type=std_logic lab=b1ln}
T {Cdbn: 3 units} 680 2830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 2900 0 0 {name=C50 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 2870 0 0 {name=l275 sig_type=std_logic lab=b1rn}
C {lab_pin.sym} 700 2930 0 0 {name=l276 sig_type=std_logic lab=bdln}
C {sg13g2_pr/cap_cmim.sym} 760 2900 0 0 {name=C51 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 760 2870 0 0 {name=l277 sig_type=std_logic lab=b1rn}
C {lab_pin.sym} 760 2930 0 0 {name=l278 sig_type=std_logic lab=bdln}
C {sg13g2_pr/cap_cmim.sym} 820 2900 0 0 {name=C52 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 820 2870 0 0 {name=l279 sig_type=std_logic lab=b1rn}
C {lab_pin.sym} 820 2930 0 0 {name=l280 sig_type=std_logic lab=bdln}
T {C2bn: 12 units} -20 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3100 0 0 {name=C53 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3070 0 0 {name=l281 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 0 3130 0 0 {name=l282 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 60 3100 0 0 {name=C54 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 3070 0 0 {name=l283 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 60 3130 0 0 {name=l284 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 120 3100 0 0 {name=C55 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 3070 0 0 {name=l285 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 120 3130 0 0 {name=l286 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 180 3100 0 0 {name=C56 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 180 3070 0 0 {name=l287 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 180 3130 0 0 {name=l288 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 240 3100 0 0 {name=C57 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 3070 0 0 {name=l289 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 240 3130 0 0 {name=l290 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 300 3100 0 0 {name=C58 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 3070 0 0 {name=l291 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 300 3130 0 0 {name=l292 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 360 3100 0 0 {name=C59 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 3070 0 0 {name=l293 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 360 3130 0 0 {name=l294 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 420 3100 0 0 {name=C60 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 3070 0 0 {name=l295 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 420 3130 0 0 {name=l296 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 480 3100 0 0 {name=C61 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 3070 0 0 {name=l297 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 480 3130 0 0 {name=l298 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 540 3100 0 0 {name=C62 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 540 3070 0 0 {name=l299 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 540 3130 0 0 {name=l300 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 0 3200 0 0 {name=C63 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3170 0 0 {name=l301 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 0 3230 0 0 {name=l302 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 60 3200 0 0 {name=C64 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 3170 0 0 {name=l303 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 60 3230 0 0 {name=l304 sig_type=std_logic lab=outn}
T {C3bn: 24 units} -20 3330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3400 0 0 {name=C65 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3370 0 0 {name=l305 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 0 3430 0 0 {name=l306 sig_type=std_logic lab=c3ln}
C {sg13g2_pr/cap_cmim.sym} 60 3400 0 0 {name=C66 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 3370 0 0 {name=l307 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 60 3430 0 0 {name=l308 sig_type=std_logic lab=c3ln}
C {sg13g2_pr/cap_cmim.sym} 120 3400 0 0 {name=C67 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 3370 0 0 {name=l309 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 120 3430 0 0 {name=l310 sig_type=std_logic lab=c3ln}
C {sg13g2_pr/cap_cmim.sym} 180 3400 0 0 {name=C68 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 180 3370 0 0 {name=l311 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 180 3430 0 0 {name=l312 sig_type=std_logic lab=c3ln}
C {sg13g2_pr/cap_cmim.sym} 240 3400 0 0 {name=C69 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 3370 0 0 {name=l313 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 240 3430 0 0 {name=l314 sig_type=std_logic lab=c3ln}
C {sg13g2_pr/cap_cmim.sym} 300 3400 0 0 {name=C70 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 3370 0 0 {name=l315 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 300 3430 0 0 {name=l316 sig_type=std_logic lab=c3ln}
C {sg13g2_pr/cap_cmim.sym} 360 3400 0 0 {name=C71 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 3370 0 0 {name=l317 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 360 3430 0 0 {name=l318 sig_type=std_logic lab=c3ln}
C {sg13g2_pr/cap_cmim.sym} 420 3400 0 0 {name=C72 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 3370 0 0 {name=l319 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 420 3430 0 0 {name=l320 sig_type=std_logic lab=c3ln}
C {sg13g2_pr/cap_cmim.sym} 480 3400 0 0 {name=C73 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 3370 0 0 {name=l321 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 480 3430 0 0 {name=l322 sig_type=std_logic lab=c3ln}
C {sg13g2_pr/cap_cmim.sym} 540 3400 0 0 {name=C74 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 540 3370 0 0 {name=l323 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 540 3430 0 0 {name=l324 sig_type=std_logic lab=c3ln}
C {sg13g2_pr/cap_cmim.sym} 0 3500 0 0 {name=C75 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3470 0 0 {name=l325 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 0 3530 0 0 {name=l326 sig_type=std_logic lab=c3ln}
C {sg13g2_pr/cap_cmim.sym} 60 3500 0 0 {name=C76 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 3470 0 0 {name=l327 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 60 3530 0 0 {name=l328 sig_type=std_logic lab=c3ln}
C {sg13g2_pr/cap_cmim.sym} 120 3500 0 0 {name=C77 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 3470 0 0 {name=l329 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 120 3530 0 0 {name=l330 sig_type=std_logic lab=c3ln}
C {sg13g2_pr/cap_cmim.sym} 180 3500 0 0 {name=C78 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 180 3470 0 0 {name=l331 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 180 3530 0 0 {name=l332 sig_type=std_logic lab=c3ln}
C {sg13g2_pr/cap_cmim.sym} 240 3500 0 0 {name=C79 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 3470 0 0 {name=l333 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 240 3530 0 0 {name=l334 sig_type=std_logic lab=c3ln}
C {sg13g2_pr/cap_cmim.sym} 300 3500 0 0 {name=C80 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 3470 0 0 {name=l335 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 300 3530 0 0 {name=l336 sig_type=std_logic lab=c3ln}
C {sg13g2_pr/cap_cmim.sym} 360 3500 0 0 {name=C81 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 3470 0 0 {name=l337 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 360 3530 0 0 {name=l338 sig_type=std_logic lab=c3ln}
C {sg13g2_pr/cap_cmim.sym} 420 3500 0 0 {name=C82 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 3470 0 0 {name=l339 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 420 3530 0 0 {name=l340 sig_type=std_logic lab=c3ln}
C {sg13g2_pr/cap_cmim.sym} 480 3500 0 0 {name=C83 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 3470 0 0 {name=l341 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 480 3530 0 0 {name=l342 sig_type=std_logic lab=c3ln}
C {sg13g2_pr/cap_cmim.sym} 540 3500 0 0 {name=C84 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 540 3470 0 0 {name=l343 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 540 3530 0 0 {name=l344 sig_type=std_logic lab=c3ln}
C {sg13g2_pr/cap_cmim.sym} 0 3600 0 0 {name=C85 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3570 0 0 {name=l345 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 0 3630 0 0 {name=l346 sig_type=std_logic lab=c3ln}
C {sg13g2_pr/cap_cmim.sym} 60 3600 0 0 {name=C86 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 3570 0 0 {name=l347 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 60 3630 0 0 {name=l348 sig_type=std_logic lab=c3ln}
C {sg13g2_pr/cap_cmim.sym} 120 3600 0 0 {name=C87 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 3570 0 0 {name=l349 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 120 3630 0 0 {name=l350 sig_type=std_logic lab=c3ln}
C {sg13g2_pr/cap_cmim.sym} 180 3600 0 0 {name=C88 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 180 3570 0 0 {name=l351 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 180 3630 0 0 {name=l352 sig_type=std_logic lab=c3ln}
T {wire loads, bottom plates at 5% of C (the cap_cmim model has none)} 0 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 4000 0 0 {name=CP1 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 0 3970 0 0 {name=l353 sig_type=std_logic lab=b1lp}
C {lab_pin.sym} 0 4030 0 0 {name=l354 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 60 4000 0 0 {name=CP2 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 60 3970 0 0 {name=l355 sig_type=std_logic lab=b1ln}
C {lab_pin.sym} 60 4030 0 0 {name=l356 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 4000 0 0 {name=CP3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 120 3970 0 0 {name=l357 sig_type=std_logic lab=bdlp}
C {lab_pin.sym} 120 4030 0 0 {name=l358 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 180 4000 0 0 {name=CP4 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 180 3970 0 0 {name=l359 sig_type=std_logic lab=bdln}
C {lab_pin.sym} 180 4030 0 0 {name=l360 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 4000 0 0 {name=CP5 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 240 3970 0 0 {name=l361 sig_type=std_logic lab=outp}
C {lab_pin.sym} 240 4030 0 0 {name=l362 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 4000 0 0 {name=CP6 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 300 3970 0 0 {name=l363 sig_type=std_logic lab=outn}
C {lab_pin.sym} 300 4030 0 0 {name=l364 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 4000 0 0 {name=CP7 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 360 3970 0 0 {name=l365 sig_type=std_logic lab=c3lp}
C {lab_pin.sym} 360 4030 0 0 {name=l366 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 4000 0 0 {name=CP8 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 420 3970 0 0 {name=l367 sig_type=std_logic lab=c3ln}
C {lab_pin.sym} 420 4030 0 0 {name=l368 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 4000 0 0 {name=CP9 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 480 3970 0 0 {name=l369 sig_type=std_logic lab=sump}
C {lab_pin.sym} 480 4030 0 0 {name=l370 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 540 4000 0 0 {name=CP10 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 540 3970 0 0 {name=l371 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 540 4030 0 0 {name=l372 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 4000 0 0 {name=CP11 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 3970 0 0 {name=l373 sig_type=std_logic lab=outp}
C {lab_pin.sym} 600 4030 0 0 {name=l374 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 660 4000 0 0 {name=CP12 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 660 3970 0 0 {name=l375 sig_type=std_logic lab=outn}
C {lab_pin.sym} 660 4030 0 0 {name=l376 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 4000 0 0 {name=CP13 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 720 3970 0 0 {name=l377 sig_type=std_logic lab=b1rp}
C {lab_pin.sym} 720 4030 0 0 {name=l378 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 4000 0 0 {name=CP14 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 780 3970 0 0 {name=l379 sig_type=std_logic lab=b1rn}
C {lab_pin.sym} 780 4030 0 0 {name=l380 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 4000 0 0 {name=CP15 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 840 3970 0 0 {name=l381 sig_type=std_logic lab=c3rp}
C {lab_pin.sym} 840 4030 0 0 {name=l382 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 4000 0 0 {name=CP16 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 3970 0 0 {name=l383 sig_type=std_logic lab=c3rn}
C {lab_pin.sym} 900 4030 0 0 {name=l384 sig_type=std_logic lab=vss}
T {clock wire loads} -20 4130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 4200 0 0 {name=CP17 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 4170 0 0 {name=l385 sig_type=std_logic lab=s}
C {lab_pin.sym} 0 4230 0 0 {name=l386 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 60 4200 0 0 {name=CP18 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 60 4170 0 0 {name=l387 sig_type=std_logic lab=sb}
C {lab_pin.sym} 60 4230 0 0 {name=l388 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 4200 0 0 {name=CP19 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 120 4170 0 0 {name=l389 sig_type=std_logic lab=sd}
C {lab_pin.sym} 120 4230 0 0 {name=l390 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 180 4200 0 0 {name=CP20 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 180 4170 0 0 {name=l391 sig_type=std_logic lab=sdb}
C {lab_pin.sym} 180 4230 0 0 {name=l392 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 4200 0 0 {name=CP21 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 240 4170 0 0 {name=l393 sig_type=std_logic lab=t}
C {lab_pin.sym} 240 4230 0 0 {name=l394 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 4200 0 0 {name=CP22 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 4170 0 0 {name=l395 sig_type=std_logic lab=tb}
C {lab_pin.sym} 300 4230 0 0 {name=l396 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 4200 0 0 {name=CP23 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 360 4170 0 0 {name=l397 sig_type=std_logic lab=td}
C {lab_pin.sym} 360 4230 0 0 {name=l398 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 4200 0 0 {name=CP24 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 420 4170 0 0 {name=l399 sig_type=std_logic lab=tdb}
C {lab_pin.sym} 420 4230 0 0 {name=l400 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 4200 0 0 {name=CP25 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 480 4170 0 0 {name=l401 sig_type=std_logic lab=dp}
C {lab_pin.sym} 480 4230 0 0 {name=l402 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 540 4200 0 0 {name=CP26 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 540 4170 0 0 {name=l403 sig_type=std_logic lab=dpb}
C {lab_pin.sym} 540 4230 0 0 {name=l404 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 4200 0 0 {name=CP27 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 4170 0 0 {name=l405 sig_type=std_logic lab=dn}
C {lab_pin.sym} 600 4230 0 0 {name=l406 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 660 4200 0 0 {name=CP28 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 660 4170 0 0 {name=l407 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 660 4230 0 0 {name=l408 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 4200 0 0 {name=CP29 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 720 4170 0 0 {name=l409 sig_type=std_logic lab=rs}
C {lab_pin.sym} 720 4230 0 0 {name=l410 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 4200 0 0 {name=CP30 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 780 4170 0 0 {name=l411 sig_type=std_logic lab=rsb}
C {lab_pin.sym} 780 4230 0 0 {name=l412 sig_type=std_logic lab=vss}
