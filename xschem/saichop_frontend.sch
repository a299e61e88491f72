v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {saichop input and DAC switches} -400 -200 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p3 lab=vinp}
C {ipin.sym} -400 90 0 0 {name=p4 lab=vinn}
C {ipin.sym} -400 120 0 0 {name=p5 lab=vrefp}
C {ipin.sym} -400 150 0 0 {name=p6 lab=vrefn}
C {iopin.sym} -400 180 0 0 {name=p7 lab=c1lp}
C {iopin.sym} -400 210 0 0 {name=p8 lab=c1ln}
C {ipin.sym} -400 240 0 0 {name=p9 lab=ich}
C {ipin.sym} -400 270 0 0 {name=p10 lab=ichb}
C {ipin.sym} -400 300 0 0 {name=p11 lab=icx}
C {ipin.sym} -400 330 0 0 {name=p12 lab=icxb}
C {ipin.sym} -400 360 0 0 {name=p13 lab=dp}
C {ipin.sym} -400 390 0 0 {name=p14 lab=dpb}
C {ipin.sym} -400 420 0 0 {name=p15 lab=dn}
C {ipin.sym} -400 450 0 0 {name=p16 lab=dnb}
T {input chop, straight} 0 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vinp}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ich}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=c1lp}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=MP1 l=0.2u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -30 0 0 {name=l5 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=ichb}
C {lab_pin.sym} 180 30 0 0 {name=l7 sig_type=std_logic lab=c1lp}
C {lab_pin.sym} 180 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {input TG: 30u/60u gives 354 ohm worst over 0.3..0.9 V at slow (1.08 V, -20 C). L 0.5u (N) and 0.2u (P) have the lowest Vth at slow} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN2 l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=ich}
C {lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=c1ln}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MP2 l=0.2u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=ichb}
C {lab_pin.sym} 980 30 0 0 {name=l15 sig_type=std_logic lab=c1ln}
C {lab_pin.sym} 980 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {input TG: 30u/60u gives 354 ohm worst over 0.3..0.9 V at slow (1.08 V, -20 C). L 0.5u (N) and 0.2u (P) have the lowest Vth at slow} 780 50 0 0 0.2 0.2 {}
T {input chop, crossed} 0 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN3 l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l17 sig_type=std_logic lab=vinp}
C {lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=icx}
C {lab_pin.sym} 20 330 0 0 {name=l19 sig_type=std_logic lab=c1ln}
C {lab_pin.sym} 20 300 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 300 0 0 {name=MP3 l=0.2u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 270 0 0 {name=l21 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 140 300 0 0 {name=l22 sig_type=std_logic lab=icxb}
C {lab_pin.sym} 180 330 0 0 {name=l23 sig_type=std_logic lab=c1ln}
C {lab_pin.sym} 180 300 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {input TG: 30u/60u gives 354 ohm worst over 0.3..0.9 V at slow (1.08 V, -20 C). L 0.5u (N) and 0.2u (P) have the lowest Vth at slow} -20 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MN4 l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l25 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 780 300 0 0 {name=l26 sig_type=std_logic lab=icx}
C {lab_pin.sym} 820 330 0 0 {name=l27 sig_type=std_logic lab=c1lp}
C {lab_pin.sym} 820 300 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 300 0 0 {name=MP4 l=0.2u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 270 0 0 {name=l29 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 940 300 0 0 {name=l30 sig_type=std_logic lab=icxb}
C {lab_pin.sym} 980 330 0 0 {name=l31 sig_type=std_logic lab=c1lp}
C {lab_pin.sym} 980 300 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {input TG: 30u/60u gives 354 ohm worst over 0.3..0.9 V at slow (1.08 V, -20 C). L 0.5u (N) and 0.2u (P) have the lowest Vth at slow} 780 350 0 0 0.2 0.2 {}
T {DAC, bit high} 0 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN5 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l33 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} -20 600 0 0 {name=l34 sig_type=std_logic lab=dp}
C {lab_pin.sym} 20 630 0 0 {name=l35 sig_type=std_logic lab=c1lp}
C {lab_pin.sym} 20 600 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 600 0 0 {name=MP5 l=0.2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 570 0 0 {name=l37 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 140 600 0 0 {name=l38 sig_type=std_logic lab=dpb}
C {lab_pin.sym} 180 630 0 0 {name=l39 sig_type=std_logic lab=c1lp}
C {lab_pin.sym} 180 600 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {DAC TG: 16u/32u, about 180 ohm at slow passing 0.3 V or 0.9 V} -20 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MN6 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l41 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 780 600 0 0 {name=l42 sig_type=std_logic lab=dp}
C {lab_pin.sym} 820 630 0 0 {name=l43 sig_type=std_logic lab=c1ln}
C {lab_pin.sym} 820 600 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 600 0 0 {name=MP6 l=0.2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 570 0 0 {name=l45 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 940 600 0 0 {name=l46 sig_type=std_logic lab=dpb}
C {lab_pin.sym} 980 630 0 0 {name=l47 sig_type=std_logic lab=c1ln}
C {lab_pin.sym} 980 600 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {DAC TG: 16u/32u, about 180 ohm at slow passing 0.3 V or 0.9 V} 780 650 0 0 0.2 0.2 {}
T {DAC, bit low} 0 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MN7 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l49 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} -20 900 0 0 {name=l50 sig_type=std_logic lab=dn}
C {lab_pin.sym} 20 930 0 0 {name=l51 sig_type=std_logic lab=c1lp}
C {lab_pin.sym} 20 900 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 900 0 0 {name=MP7 l=0.2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 870 0 0 {name=l53 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 140 900 0 0 {name=l54 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 180 930 0 0 {name=l55 sig_type=std_logic lab=c1lp}
C {lab_pin.sym} 180 900 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {DAC TG: 16u/32u, about 180 ohm at slow passing 0.3 V or 0.9 V} -20 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MN8 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l57 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 780 900 0 0 {name=l58 sig_type=std_logic lab=dn}
C {lab_pin.sym} 820 930 0 0 {name=l59 sig_type=std_logic lab=c1ln}
C {lab_pin.sym} 820 900 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 900 0 0 {name=MP8 l=0.2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 870 0 0 {name=l61 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 940 900 0 0 {name=l62 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 980 930 0 0 {name=l63 sig_type=std_logic lab=c1ln}
C {lab_pin.sym} 980 900 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {DAC TG: 16u/32u, about 180 ohm at slow passing 0.3 V or 0.9 V} 780 950 0 0 0.2 0.2 {}
T {clock wire loads} -20 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=CP1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l65 sig_type=std_logic lab=ich}
C {lab_pin.sym} 0 1230 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 60 1200 0 0 {name=CP2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 60 1170 0 0 {name=l67 sig_type=std_logic lab=ichb}
C {lab_pin.sym} 60 1230 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 1200 0 0 {name=CP3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 120 1170 0 0 {name=l69 sig_type=std_logic lab=icx}
C {lab_pin.sym} 120 1230 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 180 1200 0 0 {name=CP4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 180 1170 0 0 {name=l71 sig_type=std_logic lab=icxb}
C {lab_pin.sym} 180 1230 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 1200 0 0 {name=CP5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 240 1170 0 0 {name=l73 sig_type=std_logic lab=dp}
C {lab_pin.sym} 240 1230 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1200 0 0 {name=CP6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 1170 0 0 {name=l75 sig_type=std_logic lab=dpb}
C {lab_pin.sym} 300 1230 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 1200 0 0 {name=CP7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 360 1170 0 0 {name=l77 sig_type=std_logic lab=dn}
C {lab_pin.sym} 360 1230 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 1200 0 0 {name=CP8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l79 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 420 1230 0 0 {name=l80 sig_type=std_logic lab=vss}
