v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {saichop OTA2} -1500 -960 0 0 0.5 0.5 {}
C {iopin.sym} -1500 -860 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1400 -860 0 0 {name=p2 lab=vss}
C {ipin.sym} -1300 -860 0 0 {name=p3 lab=sump}
C {ipin.sym} -1200 -860 0 0 {name=p4 lab=sumn}
C {opin.sym} -1100 -860 0 0 {name=p5 lab=outp}
C {opin.sym} -1000 -860 0 0 {name=p6 lab=outn}
C {ipin.sym} -900 -860 0 0 {name=p7 lab=ibias}
C {ipin.sym} -800 -860 0 0 {name=p8 lab=vrefp}
C {ipin.sym} -700 -860 0 0 {name=p9 lab=vrefn}
C {ipin.sym} -600 -860 0 0 {name=p10 lab=s}
C {ipin.sym} -500 -860 0 0 {name=p11 lab=sb}
C {ipin.sym} -400 -860 0 0 {name=p12 lab=t}
C {ipin.sym} -300 -860 0 0 {name=p13 lab=tb}
N -1500 -700 2700 -700 {lab=vdd}
C {lab_pin.sym} -1500 -700 0 1 {name=l1 sig_type=std_logic lab=vdd}
N -1500 300 2700 300 {lab=vss}
C {lab_pin.sym} -1500 300 0 1 {name=l2 sig_type=std_logic lab=vss}
T {folded cascode} -560 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -560 0 0 {name=MPS1 l=2u w=88u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 -560 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -400 0 0 {name=MPC1 l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 -400 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -400 0 0 {name=MIC1 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 -400 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -260 0 0 {name=MI1 l=0.5u w=36u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 -260 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -120 0 0 {name=MNC1 l=2u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 -120 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 20 0 0 {name=MNS1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 20 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 20 0 0 {name=MNF1 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -160 20 0 0 {name=l9 sig_type=std_logic lab=vss}
N -300 -590 -300 -700 {lab=vdd}
N -300 -530 -300 -480 {lab=foldp}
N -300 -480 -300 -430 {lab=foldp}
N -300 -480 -100 -480 {lab=foldp}
N -100 -480 -100 -430 {lab=foldp}
C {lab_wire.sym} -300 -480 0 0 {name=l10 sig_type=std_logic lab=foldp}
N -100 -370 -100 -290 {lab=dinp}
C {lab_wire.sym} -100 -370 0 0 {name=l11 sig_type=std_logic lab=dinp}
N -300 -370 -300 -300 {lab=outp}
N -300 -300 -300 -150 {lab=outp}
N -300 -300 -440 -300 {lab=outp}
C {lab_pin.sym} -440 -300 0 1 {name=l12 sig_type=std_logic lab=outp}
N -300 -90 -300 -40 {lab=sinkp}
N -300 -40 -300 -10 {lab=sinkp}
N -300 -40 -160 -40 {lab=sinkp}
N -160 -40 -160 -10 {lab=sinkp}
C {lab_wire.sym} -300 -40 0 0 {name=l13 sig_type=std_logic lab=sinkp}
N -300 50 -300 300 {lab=vss}
N -160 50 -160 300 {lab=vss}
N -100 -230 -100 -200 {lab=tail}
N -100 -200 0 -200 {lab=tail}
N -140 -260 -500 -260 {lab=sump}
C {lab_pin.sym} -500 -260 0 1 {name=l14 sig_type=std_logic lab=sump}
C {lab_pin.sym} -340 -560 0 0 {name=l15 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -340 -400 0 0 {name=l16 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -140 -400 0 0 {name=l17 sig_type=std_logic lab=vci}
C {lab_pin.sym} -340 -120 0 0 {name=l18 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -340 20 0 0 {name=l19 sig_type=std_logic lab=vbcm}
N -200 20 -200 120 {lab=cmc}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -560 0 1 {name=MPS2 l=2u w=88u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -560 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -400 0 1 {name=MPC2 l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -400 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -400 0 1 {name=MIC2 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -400 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -260 0 1 {name=MI2 l=0.5u w=36u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -260 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -120 0 1 {name=MNC2 l=2u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -120 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 20 0 1 {name=MNS2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 20 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 20 0 1 {name=MNF2 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 20 0 0 {name=l26 sig_type=std_logic lab=vss}
N 300 -590 300 -700 {lab=vdd}
N 300 -530 300 -480 {lab=foldn}
N 300 -480 300 -430 {lab=foldn}
N 300 -480 100 -480 {lab=foldn}
N 100 -480 100 -430 {lab=foldn}
C {lab_wire.sym} 300 -480 0 0 {name=l27 sig_type=std_logic lab=foldn}
N 100 -370 100 -290 {lab=dinn}
C {lab_wire.sym} 100 -370 0 0 {name=l28 sig_type=std_logic lab=dinn}
N 300 -370 300 -300 {lab=outn}
N 300 -300 300 -150 {lab=outn}
N 300 -300 440 -300 {lab=outn}
C {lab_pin.sym} 440 -300 0 0 {name=l29 sig_type=std_logic lab=outn}
N 300 -90 300 -40 {lab=sinkn}
N 300 -40 300 -10 {lab=sinkn}
N 300 -40 160 -40 {lab=sinkn}
N 160 -40 160 -10 {lab=sinkn}
C {lab_wire.sym} 300 -40 0 0 {name=l30 sig_type=std_logic lab=sinkn}
N 300 50 300 300 {lab=vss}
N 160 50 160 300 {lab=vss}
N 100 -230 100 -200 {lab=tail}
N 100 -200 0 -200 {lab=tail}
N 140 -260 500 -260 {lab=sumn}
C {lab_pin.sym} 500 -260 0 0 {name=l31 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 340 -560 0 0 {name=l32 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 340 -400 0 0 {name=l33 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 140 -400 0 0 {name=l34 sig_type=std_logic lab=vci}
C {lab_pin.sym} 340 -120 0 0 {name=l35 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 340 20 0 0 {name=l36 sig_type=std_logic lab=vbcm}
N 200 20 200 120 {lab=cmc}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -140 0 0 {name=MT l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -140 0 0 {name=l37 sig_type=std_logic lab=vss}
N 0 -200 0 -170 {lab=tail}
C {lab_wire.sym} 0 -200 0 0 {name=l38 sig_type=std_logic lab=tail}
C {lab_pin.sym} -40 -140 0 0 {name=l39 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 -110 0 0 {name=l40 sig_type=std_logic lab=vss}
N -200 120 200 120 {lab=cmc}
N 200 120 1500 120 {lab=cmc}
N 1500 120 2500 120 {lab=cmc}
N 2500 120 2600 120 {lab=cmc}
C {lab_wire.sym} 200 120 0 0 {name=l41 sig_type=std_logic lab=cmc}
T {MI1, MI2: 4 fingers keep Vds - Vdsat above 40 mV at typ and 110 C, gm/Id near 17 for stage 2 settling} -560 -240 0 0 0.15 0.15 {}
T {MIC1, MIC2: gate on vdd, L 0.5 um and two fingers, saturated from slow at -20 C to typ at 110 C} -60 -430 0 0 0.15 0.15 {}
T {MT: four unit fingers, 4 I0 (27 to 68 uA over the corners)} 40 -120 0 0 0.15 0.15 {}
T {MPS1, MPS2: 11 fingers of I0/4, 8 um wide for Vdsat under 0.2 V at 110 C} -560 -640 0 0 0.15 0.15 {}
T {MPC1, MPC2: two fingers, weak inversion at the +0.31 V output edge} -560 -360 0 0 0.15 0.15 {}
T {MNC1, MNC2: L 1 um, saturated at the -0.31 V output edge at 110 C} -560 -80 0 0 0.15 0.15 {}
T {MNS1, MNS2: fixed third of the sink, one finger at vbcm (I0/4)} -560 60 0 0 0.15 0.15 {}
T {MNF1, MNF2: CMFB two thirds, two fingers on cmc, so the fixed part never exceeds the need} -560 90 0 0 0.15 0.15 {}
T {bias from ibias} -1500 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1420 200 0 1 {name=MB0 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1440 200 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1220 200 0 0 {name=MB1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1200 200 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1020 200 0 0 {name=MB3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1000 200 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -820 200 0 0 {name=MB6 l=4u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -800 200 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 200 0 0 {name=MR2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -600 200 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1220 -560 0 0 {name=MB2 l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1200 -560 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1020 -560 0 0 {name=MB4 l=2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1000 -560 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1020 -400 0 0 {name=MB7 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1000 -400 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -820 -560 0 0 {name=MB5 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -800 -560 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 -560 0 0 {name=MR1 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -600 -560 0 0 {name=l51 sig_type=std_logic lab=vdd}
N -1440 230 -1440 300 {lab=vss}
N -1200 230 -1200 300 {lab=vss}
N -1000 230 -1000 300 {lab=vss}
N -800 230 -800 300 {lab=vss}
N -600 230 -600 300 {lab=vss}
N -1200 -590 -1200 -700 {lab=vdd}
N -1000 -590 -1000 -700 {lab=vdd}
N -800 -590 -800 -700 {lab=vdd}
N -600 -590 -600 -700 {lab=vdd}
N -1440 170 -1440 140 {lab=ibias}
N -1440 140 -1400 140 {lab=ibias}
N -1400 140 -1400 200 {lab=ibias}
C {lab_pin.sym} -1440 140 0 1 {name=l52 sig_type=std_logic lab=ibias}
N -1400 200 -1400 250 {lab=ibias}
N -1400 250 -1240 250 {lab=ibias}
N -1240 250 -1040 250 {lab=ibias}
N -1240 250 -1240 200 {lab=ibias}
N -1040 250 -1040 200 {lab=ibias}
N -1200 170 -1200 -480 {lab=vbp}
N -1200 -480 -1200 -530 {lab=vbp}
N -1200 -480 -1240 -480 {lab=vbp}
N -1240 -480 -1240 -560 {lab=vbp}
C {lab_pin.sym} -1240 -480 0 1 {name=l53 sig_type=std_logic lab=vbp}
N -1000 -530 -1000 -430 {lab=vcpx}
C {lab_wire.sym} -1000 -530 0 0 {name=l54 sig_type=std_logic lab=vcpx}
N -1000 170 -1000 -320 {lab=vcp}
N -1000 -320 -1000 -370 {lab=vcp}
N -1000 -320 -1040 -320 {lab=vcp}
N -1040 -320 -1040 -400 {lab=vcp}
N -1040 -400 -1040 -560 {lab=vcp}
C {lab_pin.sym} -1040 -320 0 1 {name=l55 sig_type=std_logic lab=vcp}
N -800 -530 -800 140 {lab=vcn}
N -800 140 -800 170 {lab=vcn}
N -800 140 -840 140 {lab=vcn}
N -840 140 -840 200 {lab=vcn}
C {lab_pin.sym} -840 140 0 1 {name=l56 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -840 -560 0 0 {name=l57 sig_type=std_logic lab=vbp}
N -600 -530 -600 140 {lab=vbcm}
N -600 140 -600 170 {lab=vbcm}
N -600 140 -640 140 {lab=vbcm}
N -640 140 -640 200 {lab=vbcm}
C {lab_pin.sym} -640 140 0 1 {name=l58 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} -640 -560 0 0 {name=l59 sig_type=std_logic lab=vbp}
T {MB0: ibias diode, I0 in one 2/1 um finger} -1500 340 0 0 0.15 0.15 {}
T {MB1, MB2: I0 into four folding-source fingers, so one finger carries I0/4} -1500 370 0 0 0.15 0.15 {}
T {MB3, MB4, MB7: MB4 in triode under the cascode finger MB7 at 4x its density;} -1500 400 0 0 0.15 0.15 {}
T {the folding nodes sit 0.16 to 0.3 V under vdd at every corner and temperature} -1500 425 0 0 0.15 0.15 {}
T {MB5, MB6: vcn leaves the sinks 0.15 V at slow and the cascodes saturated at 110 C} -1500 455 0 0 0.15 0.15 {}
T {MR1, MR2: one sink finger at I0/4 gives vbcm, the gate level of the sink at 0.6 V output CM} -1500 485 0 0 0.15 0.15 {}
T {switched-capacitor CMFB} 700 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -500 0 0 {name=MNOp1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -500 0 1 {name=MPOp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -500 0 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 -500 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -500 0 0 {name=l62 sig_type=std_logic lab=s}
C {lab_pin.sym} 900 -500 0 0 {name=l63 sig_type=std_logic lab=sb}
N 820 -530 860 -530 {lab=outp}
N 820 -470 860 -470 {lab=rp1}
C {lab_pin.sym} 820 -530 0 0 {name=l64 sig_type=std_logic lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=MNRp1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -300 0 1 {name=MPRp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -300 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 -300 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -300 0 0 {name=l67 sig_type=std_logic lab=t}
C {lab_pin.sym} 900 -300 0 0 {name=l68 sig_type=std_logic lab=tb}
N 820 -330 860 -330 {lab=rp1}
N 820 -270 860 -270 {lab=vrefp}
C {lab_pin.sym} 820 -270 0 0 {name=l69 sig_type=std_logic lab=vrefp}
N 820 -470 820 -400 {lab=rp1}
N 820 -400 820 -330 {lab=rp1}
C {sg13g2_pr/cap_cmim.sym} 960 -430 0 0 {name=CRp1 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
N 820 -400 960 -400 {lab=rp1}
C {lab_wire.sym} 820 -400 0 0 {name=l70 sig_type=std_logic lab=rp1}
N 960 -460 960 -600 {lab=xp}
C {sg13g2_pr/cap_cpara.sym} 1020 -340 0 0 {name=CP12 model=cparasitic C=2f spiceprefix=X}
N 960 -400 1020 -400 {lab=rp1}
N 1020 -400 1020 -370 {lab=rp1}
C {lab_pin.sym} 1020 -310 0 0 {name=l71 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -500 0 0 {name=MNOp2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -500 0 1 {name=MPOp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -500 0 0 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 -500 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -500 0 0 {name=l74 sig_type=std_logic lab=s}
C {lab_pin.sym} 1200 -500 0 0 {name=l75 sig_type=std_logic lab=sb}
N 1120 -530 1160 -530 {lab=outp}
N 1120 -470 1160 -470 {lab=rp2}
C {lab_pin.sym} 1120 -530 0 0 {name=l76 sig_type=std_logic lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -300 0 0 {name=MNRp2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -300 0 1 {name=MPRp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -300 0 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 -300 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -300 0 0 {name=l79 sig_type=std_logic lab=t}
C {lab_pin.sym} 1200 -300 0 0 {name=l80 sig_type=std_logic lab=tb}
N 1120 -330 1160 -330 {lab=rp2}
N 1120 -270 1160 -270 {lab=vrefn}
C {lab_pin.sym} 1120 -270 0 0 {name=l81 sig_type=std_logic lab=vrefn}
N 1120 -470 1120 -400 {lab=rp2}
N 1120 -400 1120 -330 {lab=rp2}
C {sg13g2_pr/cap_cmim.sym} 1260 -430 0 0 {name=CRp2 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
N 1120 -400 1260 -400 {lab=rp2}
C {lab_wire.sym} 1120 -400 0 0 {name=l82 sig_type=std_logic lab=rp2}
N 1260 -460 1260 -600 {lab=xp}
C {sg13g2_pr/cap_cpara.sym} 1320 -340 0 0 {name=CP13 model=cparasitic C=2f spiceprefix=X}
N 1260 -400 1320 -400 {lab=rp2}
N 1320 -400 1320 -370 {lab=rp2}
C {lab_pin.sym} 1320 -310 0 0 {name=l83 sig_type=std_logic lab=vss}
N 960 -600 1260 -600 {lab=xp}
N 1260 -600 1420 -600 {lab=xp}
C {lab_wire.sym} 1260 -600 0 0 {name=l84 sig_type=std_logic lab=xp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -500 0 0 {name=MNCp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -500 0 1 {name=MPCp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -500 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 -500 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -500 0 0 {name=l87 sig_type=std_logic lab=s}
C {lab_pin.sym} 1500 -500 0 0 {name=l88 sig_type=std_logic lab=sb}
N 1420 -530 1460 -530 {lab=xp}
N 1420 -470 1460 -470 {lab=cmc}
N 1420 -600 1420 -530 {lab=xp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -300 0 0 {name=MNBp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -300 0 1 {name=MPBp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -300 0 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 -300 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -300 0 0 {name=l91 sig_type=std_logic lab=t}
C {lab_pin.sym} 1700 -300 0 0 {name=l92 sig_type=std_logic lab=tb}
N 1620 -330 1660 -330 {lab=xp}
N 1620 -270 1660 -270 {lab=vbcm}
C {lab_pin.sym} 1620 -270 0 0 {name=l93 sig_type=std_logic lab=vbcm}
N 1420 -600 1620 -600 {lab=xp}
N 1620 -600 1620 -330 {lab=xp}
C {sg13g2_pr/cap_cmim.sym} 1760 -400 0 0 {name=CS1 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
N 1420 -470 1500 -470 {lab=cmc}
N 1500 -470 1500 -430 {lab=cmc}
N 1500 -430 1500 120 {lab=cmc}
N 1760 -430 1500 -430 {lab=cmc}
C {lab_pin.sym} 1760 -370 0 0 {name=l94 sig_type=std_logic lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -500 0 0 {name=MNOn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -500 0 1 {name=MPOn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -500 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 -500 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 -500 0 0 {name=l97 sig_type=std_logic lab=s}
C {lab_pin.sym} 1900 -500 0 0 {name=l98 sig_type=std_logic lab=sb}
N 1820 -530 1860 -530 {lab=outn}
N 1820 -470 1860 -470 {lab=rn1}
C {lab_pin.sym} 1820 -530 0 0 {name=l99 sig_type=std_logic lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -300 0 0 {name=MNRn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -300 0 1 {name=MPRn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -300 0 0 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 -300 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 -300 0 0 {name=l102 sig_type=std_logic lab=t}
C {lab_pin.sym} 1900 -300 0 0 {name=l103 sig_type=std_logic lab=tb}
N 1820 -330 1860 -330 {lab=rn1}
N 1820 -270 1860 -270 {lab=vrefp}
C {lab_pin.sym} 1820 -270 0 0 {name=l104 sig_type=std_logic lab=vrefp}
N 1820 -470 1820 -400 {lab=rn1}
N 1820 -400 1820 -330 {lab=rn1}
C {sg13g2_pr/cap_cmim.sym} 1960 -430 0 0 {name=CRn1 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
N 1820 -400 1960 -400 {lab=rn1}
C {lab_wire.sym} 1820 -400 0 0 {name=l105 sig_type=std_logic lab=rn1}
N 1960 -460 1960 -600 {lab=xn}
C {sg13g2_pr/cap_cpara.sym} 2020 -340 0 0 {name=CP14 model=cparasitic C=2f spiceprefix=X}
N 1960 -400 2020 -400 {lab=rn1}
N 2020 -400 2020 -370 {lab=rn1}
C {lab_pin.sym} 2020 -310 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -500 0 0 {name=MNOn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 -500 0 1 {name=MPOn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -500 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2160 -500 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 -500 0 0 {name=l109 sig_type=std_logic lab=s}
C {lab_pin.sym} 2200 -500 0 0 {name=l110 sig_type=std_logic lab=sb}
N 2120 -530 2160 -530 {lab=outn}
N 2120 -470 2160 -470 {lab=rn2}
C {lab_pin.sym} 2120 -530 0 0 {name=l111 sig_type=std_logic lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -300 0 0 {name=MNRn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 -300 0 1 {name=MPRn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -300 0 0 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2160 -300 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 -300 0 0 {name=l114 sig_type=std_logic lab=t}
C {lab_pin.sym} 2200 -300 0 0 {name=l115 sig_type=std_logic lab=tb}
N 2120 -330 2160 -330 {lab=rn2}
N 2120 -270 2160 -270 {lab=vrefn}
C {lab_pin.sym} 2120 -270 0 0 {name=l116 sig_type=std_logic lab=vrefn}
N 2120 -470 2120 -400 {lab=rn2}
N 2120 -400 2120 -330 {lab=rn2}
C {sg13g2_pr/cap_cmim.sym} 2260 -430 0 0 {name=CRn2 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
N 2120 -400 2260 -400 {lab=rn2}
C {lab_wire.sym} 2120 -400 0 0 {name=l117 sig_type=std_logic lab=rn2}
N 2260 -460 2260 -600 {lab=xn}
C {sg13g2_pr/cap_cpara.sym} 2320 -340 0 0 {name=CP15 model=cparasitic C=2f spiceprefix=X}
N 2260 -400 2320 -400 {lab=rn2}
N 2320 -400 2320 -370 {lab=rn2}
C {lab_pin.sym} 2320 -310 0 0 {name=l118 sig_type=std_logic lab=vss}
N 1960 -600 2260 -600 {lab=xn}
N 2260 -600 2420 -600 {lab=xn}
C {lab_wire.sym} 2260 -600 0 0 {name=l119 sig_type=std_logic lab=xn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -500 0 0 {name=MNCn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 -500 0 1 {name=MPCn l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -500 0 0 {name=l120 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2460 -500 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 -500 0 0 {name=l122 sig_type=std_logic lab=s}
C {lab_pin.sym} 2500 -500 0 0 {name=l123 sig_type=std_logic lab=sb}
N 2420 -530 2460 -530 {lab=xn}
N 2420 -470 2460 -470 {lab=cmc}
N 2420 -600 2420 -530 {lab=xn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -300 0 0 {name=MNBn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 -300 0 1 {name=MPBn l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -300 0 0 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2660 -300 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 -300 0 0 {name=l126 sig_type=std_logic lab=t}
C {lab_pin.sym} 2700 -300 0 0 {name=l127 sig_type=std_logic lab=tb}
N 2620 -330 2660 -330 {lab=xn}
N 2620 -270 2660 -270 {lab=vbcm}
C {lab_pin.sym} 2620 -270 0 0 {name=l128 sig_type=std_logic lab=vbcm}
N 2420 -600 2620 -600 {lab=xn}
N 2620 -600 2620 -330 {lab=xn}
C {sg13g2_pr/cap_cmim.sym} 2760 -400 0 0 {name=CS2 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
N 2420 -470 2500 -470 {lab=cmc}
N 2500 -470 2500 -430 {lab=cmc}
N 2500 -430 2500 120 {lab=cmc}
N 2760 -430 2500 -430 {lab=cmc}
C {lab_pin.sym} 2760 -370 0 0 {name=l129 sig_type=std_logic lab=outn}
T {CS1, CS2: sense caps 100 fF, twice the reference units} 1800 -250 0 0 0.15 0.15 {}
T {CRp1 to CRn2: 25 fF units, one on vrefp and one on vrefn average to the 0.6 V output CM} 800 -150 0 0 0.15 0.15 {}
T {switches: minimum gates, the CMFB nodes move a few millivolts a cycle} 800 -120 0 0 0.15 0.15 {}
T {wire loads} 700 400 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 800 520 0 0 {name=CP1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 490 0 0 {name=l130 sig_type=std_logic lab=outp}
C {lab_pin.sym} 800 550 0 0 {name=l131 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 920 520 0 0 {name=CP2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 920 490 0 0 {name=l132 sig_type=std_logic lab=outn}
C {lab_pin.sym} 920 550 0 0 {name=l133 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 520 0 0 {name=CP3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1040 490 0 0 {name=l134 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1040 550 0 0 {name=l135 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1160 520 0 0 {name=CP4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1160 490 0 0 {name=l136 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1160 550 0 0 {name=l137 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 520 0 0 {name=CP5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1280 490 0 0 {name=l138 sig_type=std_logic lab=s}
C {lab_pin.sym} 1280 550 0 0 {name=l139 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 520 0 0 {name=CP6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1400 490 0 0 {name=l140 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1400 550 0 0 {name=l141 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1520 520 0 0 {name=CP7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1520 490 0 0 {name=l142 sig_type=std_logic lab=t}
C {lab_pin.sym} 1520 550 0 0 {name=l143 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1640 520 0 0 {name=CP8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1640 490 0 0 {name=l144 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1640 550 0 0 {name=l145 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1760 520 0 0 {name=CP10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1760 490 0 0 {name=l146 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1760 550 0 0 {name=l147 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1880 520 0 0 {name=CP11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1880 490 0 0 {name=l148 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1880 550 0 0 {name=l149 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2600 180 0 0 {name=CP9 model=cparasitic C=5f spiceprefix=X}
N 2600 120 2600 150 {lab=cmc}
N 2600 210 2600 300 {lab=vss}
T {input cascode gate} -2000 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1700 -560 0 0 {name=MB10 l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1720 -560 0 0 {name=l150 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -1680 -590 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1680 -560 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1680 -530 0 1 {name=l153 sig_type=std_logic lab=vci}
C {sg13g2_pr/sg13_lv_nmos.sym} -1700 -300 0 0 {name=MB11 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1720 -300 0 0 {name=l154 sig_type=std_logic lab=vci}
C {lab_pin.sym} -1680 -330 0 1 {name=l155 sig_type=std_logic lab=vci}
C {lab_pin.sym} -1680 -300 0 1 {name=l156 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1680 -270 0 1 {name=l157 sig_type=std_logic lab=vcis}
C {sg13g2_pr/sg13_lv_nmos.sym} -1700 -100 0 0 {name=MB12 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1720 -100 0 0 {name=l158 sig_type=std_logic lab=vci}
C {lab_pin.sym} -1680 -130 0 1 {name=l159 sig_type=std_logic lab=vcis}
C {lab_pin.sym} -1680 -100 0 1 {name=l160 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1680 -70 0 1 {name=l161 sig_type=std_logic lab=vtr}
C {sg13g2_pr/sg13_lv_nmos.sym} -1900 -100 0 0 {name=MB8 l=0.5u w=18u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1920 -100 0 0 {name=l162 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} -1880 -130 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1880 -100 0 1 {name=l164 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1880 -70 0 1 {name=l165 sig_type=std_logic lab=vtr}
C {sg13g2_pr/sg13_lv_nmos.sym} -1900 100 0 0 {name=MB9 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1920 100 0 0 {name=l166 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -1880 70 0 1 {name=l167 sig_type=std_logic lab=vtr}
C {lab_pin.sym} -1880 100 0 1 {name=l168 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1880 130 0 1 {name=l169 sig_type=std_logic lab=vss}
