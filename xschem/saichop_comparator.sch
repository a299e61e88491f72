v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1200 -500 -980 -500 {lab=vddd}
N -980 -500 -780 -500 {lab=vddd}
N -780 -500 -580 -500 {lab=vddd}
N -580 -500 -300 -500 {lab=vddd}
N -300 -500 -100 -500 {lab=vddd}
N -100 -500 100 -500 {lab=vddd}
N 100 -500 300 -500 {lab=vddd}
N 300 -500 580 -500 {lab=vddd}
N 580 -500 780 -500 {lab=vddd}
N 780 -500 980 -500 {lab=vddd}
N 980 -500 1200 -500 {lab=vddd}
N -1200 300 -1100 300 {lab=vss}
N -1100 300 -980 300 {lab=vss}
N -980 300 -780 300 {lab=vss}
N -780 300 -580 300 {lab=vss}
N -580 300 0 300 {lab=vss}
N 0 300 580 300 {lab=vss}
N 580 300 780 300 {lab=vss}
N 780 300 980 300 {lab=vss}
N 980 300 1100 300 {lab=vss}
N 1100 300 1200 300 {lab=vss}
N 0 170 0 300 {lab=vss}
N -100 -500 -100 -410 {lab=vddd}
N -300 -500 -300 -410 {lab=vddd}
N -100 -350 -100 -320 {lab=la}
N -100 -320 -100 -300 {lab=la}
N -100 -300 -100 -280 {lab=la}
N -100 -280 -100 -250 {lab=la}
N -100 -250 -100 -180 {lab=la}
N -300 -350 -300 -320 {lab=la}
N -300 -320 -100 -320 {lab=la}
N -60 -210 -60 -150 {lab=lb}
N -60 -380 -60 -210 {lab=lb}
N -100 -120 -100 -60 {lab=xp}
N -100 -60 -100 -10 {lab=xp}
N -300 -60 -200 -60 {lab=xp}
N -200 -60 -100 -60 {lab=xp}
N -100 50 -100 80 {lab=tail}
N -100 80 0 80 {lab=tail}
N -200 -250 -100 -250 {lab=la}
N -200 -250 -200 -220 {lab=la}
N 100 -500 100 -410 {lab=vddd}
N 300 -500 300 -410 {lab=vddd}
N 100 -350 100 -320 {lab=lb}
N 100 -320 100 -300 {lab=lb}
N 100 -300 100 -280 {lab=lb}
N 100 -280 100 -250 {lab=lb}
N 100 -250 100 -210 {lab=lb}
N 100 -210 100 -180 {lab=lb}
N 300 -350 300 -320 {lab=lb}
N 100 -320 300 -320 {lab=lb}
N 60 -280 60 -150 {lab=la}
N 60 -380 60 -280 {lab=la}
N 100 -120 100 -60 {lab=xn}
N 100 -60 100 -10 {lab=xn}
N 100 -60 200 -60 {lab=xn}
N 200 -60 300 -60 {lab=xn}
N 100 50 100 80 {lab=tail}
N 0 80 100 80 {lab=tail}
N 100 -250 200 -250 {lab=lb}
N 200 -250 200 -220 {lab=lb}
N -100 -280 60 -280 {lab=la}
N -60 -210 100 -210 {lab=lb}
N 0 80 0 110 {lab=tail}
N -580 -500 -580 -410 {lab=vddd}
N -580 -170 -580 300 {lab=vss}
N -540 -380 -540 -250 {lab=la}
N -540 -250 -540 -200 {lab=la}
N -540 -250 -200 -250 {lab=la}
N -580 -350 -580 -290 {lab=la_n}
N -580 -290 -580 -230 {lab=la_n}
N -780 -500 -780 -410 {lab=vddd}
N -780 -170 -780 300 {lab=vss}
N -740 -380 -740 -290 {lab=la_n}
N -740 -290 -740 -200 {lab=la_n}
N -740 -290 -580 -290 {lab=la_n}
N -780 -350 -780 -290 {lab=qn1}
N -780 -290 -780 -230 {lab=qn1}
N -980 -500 -980 -410 {lab=vddd}
N -980 -170 -980 300 {lab=vss}
N -940 -380 -940 -290 {lab=qn1}
N -940 -290 -940 -200 {lab=qn1}
N -940 -290 -780 -290 {lab=qn1}
N -980 -350 -980 -290 {lab=q}
N -980 -290 -980 -230 {lab=q}
N -1100 -290 -980 -290 {lab=q}
N -1100 -290 -1100 -260 {lab=q}
N -1100 -200 -1100 300 {lab=vss}
N 580 -500 580 -410 {lab=vddd}
N 580 -170 580 300 {lab=vss}
N 540 -380 540 -250 {lab=lb}
N 540 -250 540 -200 {lab=lb}
N 200 -250 540 -250 {lab=lb}
N 580 -350 580 -290 {lab=lb_n}
N 580 -290 580 -230 {lab=lb_n}
N 780 -500 780 -410 {lab=vddd}
N 780 -170 780 300 {lab=vss}
N 740 -380 740 -290 {lab=lb_n}
N 740 -290 740 -200 {lab=lb_n}
N 580 -290 740 -290 {lab=lb_n}
N 780 -350 780 -290 {lab=qbn1}
N 780 -290 780 -230 {lab=qbn1}
N 980 -500 980 -410 {lab=vddd}
N 980 -170 980 300 {lab=vss}
N 940 -380 940 -290 {lab=qbn1}
N 940 -290 940 -200 {lab=qbn1}
N 780 -290 940 -290 {lab=qbn1}
N 980 -350 980 -290 {lab=qb}
N 980 -290 980 -230 {lab=qb}
N 980 -290 1100 -290 {lab=qb}
N 1100 -290 1100 -260 {lab=qb}
N 1100 -200 1100 300 {lab=vss}
T {saichop comparator} -1200 -760 0 0 0.5 0.5 {}
C {iopin.sym} -1200 -660 0 0 {name=p1 lab=vddd}
C {iopin.sym} -1100 -660 0 0 {name=p2 lab=vss}
C {ipin.sym} -1000 -660 0 0 {name=p3 lab=inp}
C {ipin.sym} -900 -660 0 0 {name=p4 lab=inn}
C {ipin.sym} -800 -660 0 0 {name=p5 lab=clk}
C {opin.sym} -700 -660 0 0 {name=p6 lab=q}
C {opin.sym} -600 -660 0 0 {name=p7 lab=qb}
C {lab_pin.sym} -1200 -500 0 0 {name=l1 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -1200 300 0 0 {name=l2 sig_type=std_logic lab=vss}
T {StrongARM latch} -400 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 140 0 0 {name=M0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 140 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 140 0 0 {name=l4 sig_type=std_logic lab=clk}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 20 0 0 {name=M1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 20 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 20 0 0 {name=l6 sig_type=std_logic lab=inp}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 -150 0 1 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 -150 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -380 0 1 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 -380 0 0 {name=l8 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -380 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 -380 0 1 {name=l9 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -340 -380 0 0 {name=l10 sig_type=std_logic lab=clk}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -90 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 -90 0 1 {name=l11 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -340 -90 0 0 {name=l12 sig_type=std_logic lab=clk}
C {lab_pin.sym} -300 -120 0 0 {name=l13 sig_type=std_logic lab=vddd}
C {lab_wire.sym} -100 -300 0 0 {name=l14 sig_type=std_logic lab=la}
C {lab_wire.sym} -200 -60 0 0 {name=l15 sig_type=std_logic lab=xp}
C {sg13g2_pr/cap_cpara.sym} -200 -190 0 0 {name=CP1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -200 -160 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 20 0 1 {name=M2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 20 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 20 0 1 {name=l18 sig_type=std_logic lab=inn}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -150 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -150 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -380 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -380 0 1 {name=l20 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -380 0 1 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -380 0 0 {name=l21 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 340 -380 0 1 {name=l22 sig_type=std_logic lab=clk}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -90 0 1 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -90 0 0 {name=l23 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 340 -90 0 1 {name=l24 sig_type=std_logic lab=clk}
C {lab_pin.sym} 300 -120 0 0 {name=l25 sig_type=std_logic lab=vddd}
C {lab_wire.sym} 100 -300 0 0 {name=l26 sig_type=std_logic lab=lb}
C {lab_wire.sym} 200 -60 0 0 {name=l27 sig_type=std_logic lab=xn}
C {sg13g2_pr/cap_cpara.sym} 200 -190 0 0 {name=CP2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 -160 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_wire.sym} 0 80 0 0 {name=l29 sig_type=std_logic lab=tail}
T {M0: tail switch, 4 um for a fast start at slow} -300 340 0 0 0.15 0.15 {}
T {M1, M2: L 0.5 um keeps Vth low at slow, 4 um2 for under 5 mV sigma of offset} -300 365 0 0 0.15 0.15 {}
T {M3, M4: cross-coupled NMOS, 2 um: the latch nodes cross mid-supply 0.18 to 0.30 ns after the strobe} -300 390 0 0 0.15 0.15 {}
T {M5, M6: cross-coupled PMOS, matched pair} -300 415 0 0 0.15 0.15 {}
T {M7 to M10: reset switches, 1 um precharges in the low phase} -300 440 0 0 0.15 0.15 {}
T {output buffers} -1100 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -380 0 1 {name=MPI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -380 0 0 {name=l30 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 -200 0 1 {name=MNI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -200 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_wire.sym} -580 -290 0 0 {name=l32 sig_type=std_logic lab=la_n}
C {sg13g2_pr/sg13_lv_pmos.sym} -760 -380 0 1 {name=MPB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -380 0 0 {name=l33 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} -760 -200 0 1 {name=MNB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -200 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_wire.sym} -780 -290 0 0 {name=l35 sig_type=std_logic lab=qn1}
C {sg13g2_pr/sg13_lv_pmos.sym} -960 -380 0 1 {name=MPB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -380 0 0 {name=l36 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} -960 -200 0 1 {name=MNB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -200 0 0 {name=l37 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -1100 -230 0 0 {name=CP3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -1100 -290 0 0 {name=l38 sig_type=std_logic lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -380 0 0 {name=MPI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -380 0 1 {name=l39 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -200 0 0 {name=MNI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_wire.sym} 580 -290 0 0 {name=l41 sig_type=std_logic lab=lb_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -380 0 0 {name=MPB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -380 0 1 {name=l42 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -200 0 0 {name=MNB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -200 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_wire.sym} 780 -290 0 0 {name=l44 sig_type=std_logic lab=qbn1}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -380 0 0 {name=MPB4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -380 0 1 {name=l45 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -200 0 0 {name=MNB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -200 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 -230 0 0 {name=CP4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1100 -290 0 1 {name=l47 sig_type=std_logic lab=qb}
T {buffers: equal, state-free loads on la and lb to avoid hysteresis} -1100 340 0 0 0.15 0.15 {}
T {q is high while la is low, so q rises when inp is above inn; both low in reset} -1100 365 0 0 0.15 0.15 {}
T {q and qb set and clear the decision latch in the clock generator} -1100 390 0 0 0.15 0.15 {}
