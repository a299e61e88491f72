v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {saichop comparator} 0 -160 0 0 0.5 0.5 {}
C {iopin.sym} 0 -80 0 0 {name=p1 lab=vddd}
C {iopin.sym} 80 -80 0 0 {name=p2 lab=vss}
C {ipin.sym} 160 -80 0 0 {name=p3 lab=inp}
C {ipin.sym} 240 -80 0 0 {name=p4 lab=inn}
C {ipin.sym} 320 -80 0 0 {name=p5 lab=clk}
C {opin.sym} 400 -80 0 0 {name=p6 lab=q}
C {opin.sym} 480 -80 0 0 {name=p7 lab=qb}
T {StrongARM latch} 0 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 60 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 90 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 60 0 0 {name=l4 sig_type=std_logic lab=vss}
T {tail switch, 4 um for a fast start at slow} 40 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 60 0 0 {name=M1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 30 0 0 {name=l5 sig_type=std_logic lab=xp}
C {lab_pin.sym} 340 60 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 380 90 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 60 0 0 {name=l8 sig_type=std_logic lab=vss}
T {input pair: L 0.5 um keeps Vth low at slow, 4 um2 for under 5 mV sigma of offset} 400 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 60 0 0 {name=M2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 0 {name=l9 sig_type=std_logic lab=xn}
C {lab_pin.sym} 700 60 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 740 90 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 740 60 0 0 {name=l12 sig_type=std_logic lab=vss}
T {matched to M1} 760 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 60 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 30 0 0 {name=l13 sig_type=std_logic lab=la}
C {lab_pin.sym} 1060 60 0 0 {name=l14 sig_type=std_logic lab=lb}
C {lab_pin.sym} 1100 90 0 0 {name=l15 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1100 60 0 0 {name=l16 sig_type=std_logic lab=vss}
T {cross-coupled NMOS, 2 um for regeneration in under 1 ns} 1120 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 60 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 30 0 0 {name=l17 sig_type=std_logic lab=lb}
C {lab_pin.sym} 1420 60 0 0 {name=l18 sig_type=std_logic lab=la}
C {lab_pin.sym} 1460 90 0 0 {name=l19 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1460 60 0 0 {name=l20 sig_type=std_logic lab=vss}
T {matched to M3} 1480 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 60 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 90 0 0 {name=l21 sig_type=std_logic lab=la}
C {lab_pin.sym} 1780 60 0 0 {name=l22 sig_type=std_logic lab=lb}
C {lab_pin.sym} 1820 30 0 0 {name=l23 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1820 60 0 0 {name=l24 sig_type=std_logic lab=vddd}
T {cross-coupled PMOS} 1840 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 60 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 90 0 0 {name=l25 sig_type=std_logic lab=lb}
C {lab_pin.sym} 2140 60 0 0 {name=l26 sig_type=std_logic lab=la}
C {lab_pin.sym} 2180 30 0 0 {name=l27 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2180 60 0 0 {name=l28 sig_type=std_logic lab=vddd}
T {matched to M5} 2200 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 60 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 90 0 0 {name=l29 sig_type=std_logic lab=la}
C {lab_pin.sym} 2500 60 0 0 {name=l30 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2540 30 0 0 {name=l31 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2540 60 0 0 {name=l32 sig_type=std_logic lab=vddd}
T {reset switches, 1 um precharges in the low phase} 2560 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 280 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 0 {name=l33 sig_type=std_logic lab=lb}
C {lab_pin.sym} -20 280 0 0 {name=l34 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 250 0 0 {name=l35 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 20 280 0 0 {name=l36 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 280 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 310 0 0 {name=l37 sig_type=std_logic lab=xp}
C {lab_pin.sym} 340 280 0 0 {name=l38 sig_type=std_logic lab=clk}
C {lab_pin.sym} 380 250 0 0 {name=l39 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 380 280 0 0 {name=l40 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 280 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 310 0 0 {name=l41 sig_type=std_logic lab=xn}
C {lab_pin.sym} 700 280 0 0 {name=l42 sig_type=std_logic lab=clk}
C {lab_pin.sym} 740 250 0 0 {name=l43 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 740 280 0 0 {name=l44 sig_type=std_logic lab=vddd}
C {sg13g2_pr/cap_cpara.sym} 1080 280 0 0 {name=CP1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1080 250 0 0 {name=l45 sig_type=std_logic lab=la}
C {lab_pin.sym} 1080 310 0 0 {name=l46 sig_type=std_logic lab=vss}
T {latch node wire} 1120 320 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1440 280 0 0 {name=CP2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1440 250 0 0 {name=l47 sig_type=std_logic lab=lb}
C {lab_pin.sym} 1440 310 0 0 {name=l48 sig_type=std_logic lab=vss}
T {isolation buffers} 0 420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MNI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l49 sig_type=std_logic lab=la_n}
C {lab_pin.sym} -20 500 0 0 {name=l50 sig_type=std_logic lab=la}
C {lab_pin.sym} 20 530 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l52 sig_type=std_logic lab=vss}
T {equal, state-free load on both latch nodes, to avoid hysteresis} 40 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 500 0 0 {name=MPI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 530 0 0 {name=l53 sig_type=std_logic lab=la_n}
C {lab_pin.sym} 340 500 0 0 {name=l54 sig_type=std_logic lab=la}
C {lab_pin.sym} 380 470 0 0 {name=l55 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 380 500 0 0 {name=l56 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 500 0 0 {name=MNI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 470 0 0 {name=l65 sig_type=std_logic lab=lb_n}
C {lab_pin.sym} 1420 500 0 0 {name=l66 sig_type=std_logic lab=lb}
C {lab_pin.sym} 1460 530 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 500 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 500 0 0 {name=MPI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 530 0 0 {name=l69 sig_type=std_logic lab=lb_n}
C {lab_pin.sym} 1780 500 0 0 {name=l70 sig_type=std_logic lab=lb}
C {lab_pin.sym} 1820 470 0 0 {name=l71 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1820 500 0 0 {name=l72 sig_type=std_logic lab=vddd}
T {output buffers} 0 860 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 940 0 0 {name=MNB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 910 0 0 {name=l113 sig_type=std_logic lab=qn1}
C {lab_pin.sym} -20 940 0 0 {name=l114 sig_type=std_logic lab=la_n}
C {lab_pin.sym} 20 970 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 940 0 0 {name=l116 sig_type=std_logic lab=vss}
T {q is high while la is low, so q rises when inp is above inn; both low in reset} 40 980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 940 0 0 {name=MPB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 970 0 0 {name=l117 sig_type=std_logic lab=qn1}
C {lab_pin.sym} 340 940 0 0 {name=l118 sig_type=std_logic lab=la_n}
C {lab_pin.sym} 380 910 0 0 {name=l119 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 380 940 0 0 {name=l120 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 940 0 0 {name=MNB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 910 0 0 {name=l121 sig_type=std_logic lab=q}
C {lab_pin.sym} 700 940 0 0 {name=l122 sig_type=std_logic lab=qn1}
C {lab_pin.sym} 740 970 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 940 0 0 {name=l124 sig_type=std_logic lab=vss}
T {drives the decision latch in the clock generator} 760 980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 940 0 0 {name=MPB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 970 0 0 {name=l125 sig_type=std_logic lab=q}
C {lab_pin.sym} 1060 940 0 0 {name=l126 sig_type=std_logic lab=qn1}
C {lab_pin.sym} 1100 910 0 0 {name=l127 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1100 940 0 0 {name=l128 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 940 0 0 {name=MNB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 910 0 0 {name=l129 sig_type=std_logic lab=qbn1}
C {lab_pin.sym} 1420 940 0 0 {name=l130 sig_type=std_logic lab=lb_n}
C {lab_pin.sym} 1460 970 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 940 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 940 0 0 {name=MPB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l133 sig_type=std_logic lab=qbn1}
C {lab_pin.sym} 1780 940 0 0 {name=l134 sig_type=std_logic lab=lb_n}
C {lab_pin.sym} 1820 910 0 0 {name=l135 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1820 940 0 0 {name=l136 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 940 0 0 {name=MNB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 910 0 0 {name=l137 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2140 940 0 0 {name=l138 sig_type=std_logic lab=qbn1}
C {lab_pin.sym} 2180 970 0 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 940 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 940 0 0 {name=MPB4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 970 0 0 {name=l141 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2500 940 0 0 {name=l142 sig_type=std_logic lab=qbn1}
C {lab_pin.sym} 2540 910 0 0 {name=l143 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2540 940 0 0 {name=l144 sig_type=std_logic lab=vddd}
C {sg13g2_pr/cap_cpara.sym} 0 1160 0 0 {name=CP3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1130 0 0 {name=l145 sig_type=std_logic lab=q}
C {lab_pin.sym} 0 1190 0 0 {name=l146 sig_type=std_logic lab=vss}
T {wire to the clock generator} 40 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 360 1160 0 0 {name=CP4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 360 1130 0 0 {name=l147 sig_type=std_logic lab=qb}
C {lab_pin.sym} 360 1190 0 0 {name=l148 sig_type=std_logic lab=vss}
