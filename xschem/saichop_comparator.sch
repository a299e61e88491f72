v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {saichop comparator} -1200 -760 0 0 0.5 0.5 {}
C {iopin.sym} -1200 -660 0 0 {name=p1 lab=vddd}
C {iopin.sym} -1100 -660 0 0 {name=p2 lab=vss}
C {ipin.sym} -1000 -660 0 0 {name=p3 lab=inp}
C {ipin.sym} -900 -660 0 0 {name=p4 lab=inn}
C {ipin.sym} -800 -660 0 0 {name=p5 lab=clk}
C {opin.sym} -700 -660 0 0 {name=p6 lab=q}
C {opin.sym} -600 -660 0 0 {name=p7 lab=qb}
N -1200 -500 1200 -500 {lab=vddd}
C {lab_pin.sym} -1200 -500 0 1 {name=l1 sig_type=std_logic lab=vddd}
N -1200 400 1200 400 {lab=vss}
C {lab_pin.sym} -1200 400 0 1 {name=l2 sig_type=std_logic lab=vss}
T {StrongARM latch} -400 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 140 0 0 {name=M0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 140 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 140 0 0 {name=l4 sig_type=std_logic lab=clk}
N 0 170 0 400 {lab=vss}
N 0 80 0 110 {lab=tail}
C {lab_wire.sym} 0 80 0 0 {name=l5 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 20 0 0 {name=M1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 20 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 -150 0 1 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 -150 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -380 0 1 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 -380 0 0 {name=l8 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -380 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 -380 0 0 {name=l9 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -90 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 -90 0 0 {name=l10 sig_type=std_logic lab=vddd}
N -100 -410 -100 -500 {lab=vddd}
N -300 -410 -300 -500 {lab=vddd}
C {lab_pin.sym} -300 -120 0 0 {name=l11 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -340 -380 0 0 {name=l12 sig_type=std_logic lab=clk}
C {lab_pin.sym} -340 -90 0 0 {name=l13 sig_type=std_logic lab=clk}
N -100 -350 -100 -320 {lab=la}
N -100 -320 -100 -300 {lab=la}
N -100 -300 -100 -250 {lab=la}
N -100 -250 -100 -210 {lab=la}
N -100 -210 -100 -180 {lab=la}
N -300 -350 -300 -300 {lab=la}
N -300 -300 -100 -300 {lab=la}
C {lab_wire.sym} -100 -300 0 0 {name=l14 sig_type=std_logic lab=la}
N -60 -150 -60 -190 {lab=lb}
N -60 -190 100 -190 {lab=lb}
N -60 -380 -60 -320 {lab=lb}
N -60 -320 100 -320 {lab=lb}
N -100 -120 -100 -60 {lab=xp}
N -100 -60 -100 -10 {lab=xp}
N -300 -60 -100 -60 {lab=xp}
C {lab_wire.sym} -100 -60 0 0 {name=l15 sig_type=std_logic lab=xp}
N -100 50 -100 80 {lab=tail}
N -100 80 0 80 {lab=tail}
N -140 20 -400 20 {lab=inp}
C {lab_pin.sym} -400 20 0 1 {name=l16 sig_type=std_logic lab=inp}
C {sg13g2_pr/cap_cpara.sym} -200 -190 0 0 {name=CP1 model=cparasitic C=2f spiceprefix=X}
N -100 -250 -200 -250 {lab=la}
N -200 -250 -640 -250 {lab=la}
N -200 -250 -200 -220 {lab=la}
C {lab_pin.sym} -200 -160 0 0 {name=l17 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 -380 0 0 {name=MPI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -600 -380 0 0 {name=l18 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 -200 0 0 {name=MNI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -600 -200 0 0 {name=l19 sig_type=std_logic lab=vss}
N -600 -410 -600 -500 {lab=vddd}
N -600 -170 -600 400 {lab=vss}
N -640 -380 -640 -250 {lab=la}
N -640 -250 -640 -200 {lab=la}
N -600 -350 -600 -290 {lab=la_n}
N -600 -290 -600 -230 {lab=la_n}
C {lab_wire.sym} -600 -290 0 0 {name=l20 sig_type=std_logic lab=la_n}
C {sg13g2_pr/sg13_lv_pmos.sym} -820 -380 0 0 {name=MPB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -800 -380 0 0 {name=l21 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} -820 -200 0 0 {name=MNB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -800 -200 0 0 {name=l22 sig_type=std_logic lab=vss}
N -800 -410 -800 -500 {lab=vddd}
N -800 -170 -800 400 {lab=vss}
N -840 -380 -840 -290 {lab=la_n}
N -840 -290 -840 -200 {lab=la_n}
N -600 -290 -840 -290 {lab=la_n}
N -800 -350 -800 -270 {lab=qn1}
N -800 -270 -800 -230 {lab=qn1}
C {lab_wire.sym} -800 -270 0 0 {name=l23 sig_type=std_logic lab=qn1}
C {sg13g2_pr/sg13_lv_pmos.sym} -1020 -380 0 0 {name=MPB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1000 -380 0 0 {name=l24 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1020 -200 0 0 {name=MNB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1000 -200 0 0 {name=l25 sig_type=std_logic lab=vss}
N -1000 -410 -1000 -500 {lab=vddd}
N -1000 -170 -1000 400 {lab=vss}
N -1040 -380 -1040 -270 {lab=qn1}
N -1040 -270 -1040 -200 {lab=qn1}
N -800 -270 -1040 -270 {lab=qn1}
N -1000 -350 -1000 -290 {lab=q}
N -1000 -290 -1000 -230 {lab=q}
C {lab_wire.sym} -1000 -290 0 0 {name=l26 sig_type=std_logic lab=q}
N -1000 -290 -1100 -290 {lab=q}
C {lab_pin.sym} -1100 -290 0 1 {name=l27 sig_type=std_logic lab=q}
C {sg13g2_pr/cap_cpara.sym} -1100 -230 0 0 {name=CP3 model=cparasitic C=10f spiceprefix=X}
N -1100 -290 -1100 -260 {lab=q}
C {lab_pin.sym} -1100 -200 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 20 0 1 {name=M2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 20 0 0 {name=l29 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -150 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -150 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -380 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -380 0 0 {name=l31 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -380 0 1 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -380 0 0 {name=l32 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -90 0 1 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -90 0 0 {name=l33 sig_type=std_logic lab=vddd}
N 100 -410 100 -500 {lab=vddd}
N 300 -410 300 -500 {lab=vddd}
C {lab_pin.sym} 300 -120 0 0 {name=l34 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 340 -380 0 0 {name=l35 sig_type=std_logic lab=clk}
C {lab_pin.sym} 340 -90 0 0 {name=l36 sig_type=std_logic lab=clk}
N 100 -350 100 -320 {lab=lb}
N 100 -320 100 -300 {lab=lb}
N 100 -300 100 -250 {lab=lb}
N 100 -250 100 -190 {lab=lb}
N 100 -190 100 -180 {lab=lb}
N 300 -350 300 -300 {lab=lb}
N 300 -300 100 -300 {lab=lb}
C {lab_wire.sym} 100 -300 0 0 {name=l37 sig_type=std_logic lab=lb}
N 60 -150 60 -210 {lab=la}
N 60 -210 -100 -210 {lab=la}
N 60 -380 60 -300 {lab=la}
N 60 -300 -100 -300 {lab=la}
N 100 -120 100 -60 {lab=xn}
N 100 -60 100 -10 {lab=xn}
N 300 -60 100 -60 {lab=xn}
C {lab_wire.sym} 100 -60 0 0 {name=l38 sig_type=std_logic lab=xn}
N 100 50 100 80 {lab=tail}
N 100 80 0 80 {lab=tail}
N 140 20 400 20 {lab=inn}
C {lab_pin.sym} 400 20 0 0 {name=l39 sig_type=std_logic lab=inn}
C {sg13g2_pr/cap_cpara.sym} 200 -190 0 0 {name=CP2 model=cparasitic C=2f spiceprefix=X}
N 100 -250 200 -250 {lab=lb}
N 200 -250 640 -250 {lab=lb}
N 200 -250 200 -220 {lab=lb}
C {lab_pin.sym} 200 -160 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -380 0 1 {name=MPI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -380 0 0 {name=l41 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -200 0 1 {name=MNI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -200 0 0 {name=l42 sig_type=std_logic lab=vss}
N 600 -410 600 -500 {lab=vddd}
N 600 -170 600 400 {lab=vss}
N 640 -380 640 -250 {lab=lb}
N 640 -250 640 -200 {lab=lb}
N 600 -350 600 -290 {lab=lb_n}
N 600 -290 600 -230 {lab=lb_n}
C {lab_wire.sym} 600 -290 0 0 {name=l43 sig_type=std_logic lab=lb_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -380 0 1 {name=MPB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -380 0 0 {name=l44 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -200 0 1 {name=MNB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -200 0 0 {name=l45 sig_type=std_logic lab=vss}
N 800 -410 800 -500 {lab=vddd}
N 800 -170 800 400 {lab=vss}
N 840 -380 840 -290 {lab=lb_n}
N 840 -290 840 -200 {lab=lb_n}
N 600 -290 840 -290 {lab=lb_n}
N 800 -350 800 -270 {lab=qbn1}
N 800 -270 800 -230 {lab=qbn1}
C {lab_wire.sym} 800 -270 0 0 {name=l46 sig_type=std_logic lab=qbn1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -380 0 1 {name=MPB4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 -380 0 0 {name=l47 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -200 0 1 {name=MNB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -200 0 0 {name=l48 sig_type=std_logic lab=vss}
N 1000 -410 1000 -500 {lab=vddd}
N 1000 -170 1000 400 {lab=vss}
N 1040 -380 1040 -270 {lab=qbn1}
N 1040 -270 1040 -200 {lab=qbn1}
N 800 -270 1040 -270 {lab=qbn1}
N 1000 -350 1000 -290 {lab=qb}
N 1000 -290 1000 -230 {lab=qb}
C {lab_wire.sym} 1000 -290 0 0 {name=l49 sig_type=std_logic lab=qb}
N 1000 -290 1100 -290 {lab=qb}
C {lab_pin.sym} 1100 -290 0 0 {name=l50 sig_type=std_logic lab=qb}
C {sg13g2_pr/cap_cpara.sym} 1100 -230 0 0 {name=CP4 model=cparasitic C=10f spiceprefix=X}
N 1100 -290 1100 -260 {lab=qb}
C {lab_pin.sym} 1100 -200 0 0 {name=l51 sig_type=std_logic lab=vss}
T {M0: tail switch, 4 um for a fast start at slow} 40 200 0 0 0.15 0.15 {}
T {M1, M2: L 0.5 um keeps Vth low at slow, 4 um2 for under 5 mV sigma of offset} 40 230 0 0 0.15 0.15 {}
T {M3, M4: cross-coupled NMOS, 2 um: the latch nodes cross mid-supply 0.18 to 0.30 ns after the strobe} 40 260 0 0 0.15 0.15 {}
T {M5, M6: cross-coupled PMOS, matched pair} 40 290 0 0 0.15 0.15 {}
T {M7 to M10: reset switches, 1 um precharges in the low phase} 40 320 0 0 0.15 0.15 {}
T {buffers: equal, state-free loads on la and lb to avoid hysteresis} -1100 80 0 0 0.15 0.15 {}
T {q is high while la is low, so q rises when inp is above inn; both low in reset} -1100 110 0 0 0.15 0.15 {}
T {q and qb set and clear the decision latch in the clock generator} -1100 140 0 0 0.15 0.15 {}
