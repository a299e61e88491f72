v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -2300 -900 -2000 -900 {lab=vdd}
N -2000 -900 -1820 -900 {lab=vdd}
N -1820 -900 -1640 -900 {lab=vdd}
N -1640 -900 -1460 -900 {lab=vdd}
N -1460 -900 -1280 -900 {lab=vdd}
N -1280 -900 -1100 -900 {lab=vdd}
N -1100 -900 -300 -900 {lab=vdd}
N -300 -900 300 -900 {lab=vdd}
N 300 -900 3200 -900 {lab=vdd}
N -2300 -100 -2180 -100 {lab=vss}
N -2180 -100 -2000 -100 {lab=vss}
N -2000 -100 -1820 -100 {lab=vss}
N -1820 -100 -1640 -100 {lab=vss}
N -1640 -100 -1460 -100 {lab=vss}
N -1460 -100 -1100 -100 {lab=vss}
N -1100 -100 -300 -100 {lab=vss}
N -300 -100 -180 -100 {lab=vss}
N -180 -100 0 -100 {lab=vss}
N 0 -100 180 -100 {lab=vss}
N 180 -100 300 -100 {lab=vss}
N 300 -100 960 -100 {lab=vss}
N 960 -100 1320 -100 {lab=vss}
N 1320 -100 2210 -100 {lab=vss}
N 2210 -100 2570 -100 {lab=vss}
N 2570 -100 3150 -100 {lab=vss}
N 3150 -100 3200 -100 {lab=vss}
N -300 -900 -300 -810 {lab=vdd}
N -300 -750 -300 -710 {lab=foldp}
N -300 -710 -300 -670 {lab=foldp}
N -300 -710 -220 -710 {lab=foldp}
N -220 -710 -140 -710 {lab=foldp}
N -140 -710 -140 -650 {lab=foldp}
N -140 -590 -140 -570 {lab=dinp}
N -140 -570 -140 -550 {lab=dinp}
N -140 -490 -140 -460 {lab=tail}
N -140 -460 0 -460 {lab=tail}
N -300 -610 -300 -530 {lab=outp}
N -300 -530 -300 -450 {lab=outp}
N -420 -530 -300 -530 {lab=outp}
N -300 -390 -300 -360 {lab=sinkp}
N -300 -360 -300 -330 {lab=sinkp}
N -300 -360 -240 -360 {lab=sinkp}
N -240 -360 -180 -360 {lab=sinkp}
N -180 -360 -180 -330 {lab=sinkp}
N -300 -270 -300 -100 {lab=vss}
N -180 -270 -180 -100 {lab=vss}
N 300 -900 300 -810 {lab=vdd}
N 300 -750 300 -710 {lab=foldn}
N 300 -710 300 -670 {lab=foldn}
N 140 -710 220 -710 {lab=foldn}
N 220 -710 300 -710 {lab=foldn}
N 140 -710 140 -650 {lab=foldn}
N 140 -590 140 -570 {lab=dinn}
N 140 -570 140 -550 {lab=dinn}
N 140 -490 140 -460 {lab=tail}
N 0 -460 140 -460 {lab=tail}
N 300 -610 300 -530 {lab=outn}
N 300 -530 300 -450 {lab=outn}
N 300 -530 420 -530 {lab=outn}
N 300 -390 300 -360 {lab=sinkn}
N 300 -360 300 -330 {lab=sinkn}
N 180 -360 240 -360 {lab=sinkn}
N 240 -360 300 -360 {lab=sinkn}
N 180 -360 180 -330 {lab=sinkn}
N 300 -270 300 -100 {lab=vss}
N 180 -270 180 -100 {lab=vss}
N -100 -620 0 -620 {lab=vci}
N 0 -620 100 -620 {lab=vci}
N 0 -460 0 -430 {lab=tail}
N 0 -370 0 -100 {lab=vss}
N -2180 -300 -2180 -260 {lab=ibias}
N -2220 -300 -2180 -300 {lab=ibias}
N -2220 -300 -2220 -230 {lab=ibias}
N -2180 -340 -2180 -300 {lab=ibias}
N -2180 -200 -2180 -100 {lab=vss}
N -2000 -900 -2000 -810 {lab=vdd}
N -2000 -750 -2000 -700 {lab=vbp}
N -2000 -700 -2000 -660 {lab=vbp}
N -2000 -660 -2000 -260 {lab=vbp}
N -2040 -700 -2000 -700 {lab=vbp}
N -2040 -780 -2040 -700 {lab=vbp}
N -2000 -200 -2000 -100 {lab=vss}
N -1820 -900 -1820 -810 {lab=vdd}
N -1820 -750 -1820 -710 {lab=vcpx}
N -1820 -710 -1820 -670 {lab=vcpx}
N -1820 -610 -1820 -560 {lab=vcp}
N -1820 -560 -1820 -520 {lab=vcp}
N -1820 -520 -1820 -260 {lab=vcp}
N -1860 -780 -1860 -640 {lab=vcp}
N -1860 -640 -1860 -560 {lab=vcp}
N -1860 -560 -1820 -560 {lab=vcp}
N -1820 -200 -1820 -100 {lab=vss}
N -1640 -900 -1640 -810 {lab=vdd}
N -1640 -750 -1640 -600 {lab=vcn}
N -1640 -600 -1640 -300 {lab=vcn}
N -1640 -300 -1640 -260 {lab=vcn}
N -1680 -300 -1640 -300 {lab=vcn}
N -1680 -300 -1680 -230 {lab=vcn}
N -1640 -200 -1640 -100 {lab=vss}
N -1460 -900 -1460 -810 {lab=vdd}
N -1460 -750 -1460 -600 {lab=vbcm}
N -1460 -600 -1460 -300 {lab=vbcm}
N -1460 -300 -1460 -260 {lab=vbcm}
N -1500 -300 -1460 -300 {lab=vbcm}
N -1500 -300 -1500 -230 {lab=vbcm}
N -1460 -200 -1460 -100 {lab=vss}
N -1280 -900 -1280 -810 {lab=vdd}
N -1280 -750 -1280 -680 {lab=vci}
N -1280 -680 -1280 -620 {lab=vci}
N -1280 -620 -1280 -590 {lab=vci}
N -1320 -620 -1280 -620 {lab=vci}
N -1320 -620 -1320 -560 {lab=vci}
N -1320 -560 -1320 -400 {lab=vci}
N -1280 -680 -1220 -680 {lab=vci}
N -1280 -530 -1280 -500 {lab=vcis}
N -1280 -500 -1280 -430 {lab=vcis}
N -1100 -900 -1100 -430 {lab=vdd}
N -1280 -370 -1280 -320 {lab=vtr}
N -1280 -320 -1190 -320 {lab=vtr}
N -1190 -320 -1100 -320 {lab=vtr}
N -1100 -370 -1100 -320 {lab=vtr}
N -1100 -320 -1100 -260 {lab=vtr}
N -1100 -200 -1100 -100 {lab=vss}
N -2000 -660 -1940 -660 {lab=vbp}
N -1820 -520 -1760 -520 {lab=vcp}
N -1640 -600 -1580 -600 {lab=vcn}
N -1460 -600 -1400 -600 {lab=vbcm}
N 720 -530 800 -530 {lab=outp}
N 720 -470 800 -470 {lab=rp1}
N 720 -330 800 -330 {lab=rp1}
N 720 -270 800 -270 {lab=vrefp}
N 720 -580 720 -530 {lab=outp}
N 720 -470 720 -400 {lab=rp1}
N 720 -400 720 -330 {lab=rp1}
N 720 -270 720 -220 {lab=vrefp}
N 720 -400 840 -400 {lab=rp1}
N 840 -400 900 -400 {lab=rp1}
N 900 -400 960 -400 {lab=rp1}
N 960 -400 960 -370 {lab=rp1}
N 960 -310 960 -100 {lab=vss}
N 900 -620 900 -460 {lab=xp}
N 1080 -530 1160 -530 {lab=outp}
N 1080 -470 1160 -470 {lab=rp2}
N 1080 -330 1160 -330 {lab=rp2}
N 1080 -270 1160 -270 {lab=vrefn}
N 1080 -580 1080 -530 {lab=outp}
N 1080 -470 1080 -400 {lab=rp2}
N 1080 -400 1080 -330 {lab=rp2}
N 1080 -270 1080 -220 {lab=vrefn}
N 1080 -400 1200 -400 {lab=rp2}
N 1200 -400 1260 -400 {lab=rp2}
N 1260 -400 1320 -400 {lab=rp2}
N 1320 -400 1320 -370 {lab=rp2}
N 1320 -310 1320 -100 {lab=vss}
N 1260 -620 1260 -460 {lab=xp}
N 900 -620 1260 -620 {lab=xp}
N 1260 -620 1340 -620 {lab=xp}
N 1340 -620 1420 -620 {lab=xp}
N 1420 -620 1660 -620 {lab=xp}
N 1420 -530 1500 -530 {lab=xp}
N 1420 -470 1500 -470 {lab=cmc}
N 1660 -530 1740 -530 {lab=xp}
N 1660 -470 1740 -470 {lab=vbcm}
N 1420 -620 1420 -530 {lab=xp}
N 1660 -620 1660 -530 {lab=xp}
N 1660 -470 1660 -420 {lab=vbcm}
N 1420 -470 1420 -420 {lab=cmc}
N 1420 -420 1420 -360 {lab=cmc}
N 1360 -420 1420 -420 {lab=cmc}
N 1420 -300 1420 -260 {lab=outp}
N 1970 -530 2050 -530 {lab=outn}
N 1970 -470 2050 -470 {lab=rn1}
N 1970 -330 2050 -330 {lab=rn1}
N 1970 -270 2050 -270 {lab=vrefp}
N 1970 -580 1970 -530 {lab=outn}
N 1970 -470 1970 -400 {lab=rn1}
N 1970 -400 1970 -330 {lab=rn1}
N 1970 -270 1970 -220 {lab=vrefp}
N 1970 -400 2090 -400 {lab=rn1}
N 2090 -400 2150 -400 {lab=rn1}
N 2150 -400 2210 -400 {lab=rn1}
N 2210 -400 2210 -370 {lab=rn1}
N 2210 -310 2210 -100 {lab=vss}
N 2150 -620 2150 -460 {lab=xn}
N 2330 -530 2410 -530 {lab=outn}
N 2330 -470 2410 -470 {lab=rn2}
N 2330 -330 2410 -330 {lab=rn2}
N 2330 -270 2410 -270 {lab=vrefn}
N 2330 -580 2330 -530 {lab=outn}
N 2330 -470 2330 -400 {lab=rn2}
N 2330 -400 2330 -330 {lab=rn2}
N 2330 -270 2330 -220 {lab=vrefn}
N 2330 -400 2450 -400 {lab=rn2}
N 2450 -400 2510 -400 {lab=rn2}
N 2510 -400 2570 -400 {lab=rn2}
N 2570 -400 2570 -370 {lab=rn2}
N 2570 -310 2570 -100 {lab=vss}
N 2510 -620 2510 -460 {lab=xn}
N 2150 -620 2510 -620 {lab=xn}
N 2510 -620 2590 -620 {lab=xn}
N 2590 -620 2670 -620 {lab=xn}
N 2670 -620 2910 -620 {lab=xn}
N 2670 -530 2750 -530 {lab=xn}
N 2670 -470 2750 -470 {lab=cmc}
N 2910 -530 2990 -530 {lab=xn}
N 2910 -470 2990 -470 {lab=vbcm}
N 2670 -620 2670 -530 {lab=xn}
N 2910 -620 2910 -530 {lab=xn}
N 2910 -470 2910 -420 {lab=vbcm}
N 2670 -470 2670 -420 {lab=cmc}
N 2670 -420 2670 -360 {lab=cmc}
N 2610 -420 2670 -420 {lab=cmc}
N 2670 -300 2670 -260 {lab=outn}
N 3150 -300 3150 -100 {lab=vss}
T {saichop OTA2} -2300 -1160 0 0 0.5 0.5 {}
C {iopin.sym} -2300 -1060 0 0 {name=p1 lab=vdd}
C {iopin.sym} -2200 -1060 0 0 {name=p2 lab=vss}
C {ipin.sym} -2100 -1060 0 0 {name=p3 lab=sump}
C {ipin.sym} -2000 -1060 0 0 {name=p4 lab=sumn}
C {opin.sym} -1900 -1060 0 0 {name=p5 lab=outp}
C {opin.sym} -1800 -1060 0 0 {name=p6 lab=outn}
C {ipin.sym} -1700 -1060 0 0 {name=p7 lab=ibias}
C {ipin.sym} -1600 -1060 0 0 {name=p8 lab=vrefp}
C {ipin.sym} -1500 -1060 0 0 {name=p9 lab=vrefn}
C {ipin.sym} -1400 -1060 0 0 {name=p10 lab=s}
C {ipin.sym} -1300 -1060 0 0 {name=p11 lab=sb}
C {ipin.sym} -1200 -1060 0 0 {name=p12 lab=t}
C {ipin.sym} -1100 -1060 0 0 {name=p13 lab=tb}
C {lab_pin.sym} -2300 -900 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -2300 -100 0 0 {name=l2 sig_type=std_logic lab=vss}
T {folded cascode} -560 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -780 0 0 {name=MPS1 l=2u w=88u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 -780 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -340 -780 0 0 {name=l4 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -640 0 0 {name=MPC1 l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 -640 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -340 -640 0 0 {name=l6 sig_type=std_logic lab=vcp}
C {lab_wire.sym} -220 -710 0 0 {name=l7 sig_type=std_logic lab=foldp}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -620 0 1 {name=MIC1 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -620 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -520 0 0 {name=MI1 l=0.5u w=36u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -520 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 -520 0 0 {name=l10 sig_type=std_logic lab=sump}
C {lab_wire.sym} -140 -570 0 0 {name=l11 sig_type=std_logic lab=dinp}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -420 0 0 {name=MNC1 l=2u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 -420 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} -340 -420 0 0 {name=l13 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -420 -530 0 0 {name=l14 sig_type=std_logic lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -300 0 0 {name=MNS1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 -300 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -340 -300 0 0 {name=l16 sig_type=std_logic lab=vbcm}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -300 0 1 {name=MNF1 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -300 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 -300 0 1 {name=l18 sig_type=std_logic lab=cmc}
C {lab_wire.sym} -240 -360 0 0 {name=l19 sig_type=std_logic lab=sinkp}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -780 0 1 {name=MPS2 l=2u w=88u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -780 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -780 0 1 {name=l21 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -640 0 1 {name=MPC2 l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -640 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -640 0 1 {name=l23 sig_type=std_logic lab=vcp}
C {lab_wire.sym} 220 -710 0 0 {name=l24 sig_type=std_logic lab=foldn}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -620 0 0 {name=MIC2 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -620 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -520 0 1 {name=MI2 l=0.5u w=36u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -520 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -520 0 1 {name=l27 sig_type=std_logic lab=sumn}
C {lab_wire.sym} 140 -570 0 0 {name=l28 sig_type=std_logic lab=dinn}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -420 0 1 {name=MNC2 l=2u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -420 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -420 0 1 {name=l30 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 420 -530 0 1 {name=l31 sig_type=std_logic lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -300 0 1 {name=MNS2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -300 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -300 0 1 {name=l33 sig_type=std_logic lab=vbcm}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -300 0 0 {name=MNF2 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -300 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 -300 0 0 {name=l35 sig_type=std_logic lab=cmc}
C {lab_wire.sym} 240 -360 0 0 {name=l36 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 0 -620 0 0 {name=l37 sig_type=std_logic lab=vci}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -400 0 0 {name=MT l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -400 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 -400 0 0 {name=l39 sig_type=std_logic lab=ibias}
C {lab_wire.sym} 0 -460 0 0 {name=l40 sig_type=std_logic lab=tail}
T {MPS1, MPS2: 11 fingers of I0/4, 8 um wide for Vdsat under 0.2 V at 110 C} -1040 -800 0 0 0.15 0.15 {}
T {MPC1, MPC2: two fingers, weak inversion at the +0.31 V output edge} -1040 -665 0 0 0.15 0.15 {}
T {MIC1, MIC2: four fingers, so the replica finger MB11 runs at twice their density} -1040 -635 0 0 0.15 0.15 {}
T {MI1, MI2: eight fingers of I0/4, gm for the gain at fast and 110 C} -1040 -550 0 0 0.15 0.15 {}
T {MT: four unit fingers, 4 I0 (27 to 68 uA over the corners)} 60 -375 0 0 0.15 0.15 {}
T {MNC1, MNC2: L 2 um for output resistance at fast and 110 C, same W/L as at 1 um} -1040 -440 0 0 0.15 0.15 {}
T {MNS1, MNS2: fixed third of the sink, one finger at vbcm (I0/4)} -1040 -320 0 0 0.15 0.15 {}
T {MNF1, MNF2: CMFB two thirds, two fingers on cmc, so the fixed part never exceeds the need} -1040 -295 0 0 0.15 0.15 {}
T {bias from ibias} -2300 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2200 -230 0 0 {name=MB0 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2180 -230 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2180 -340 0 0 {name=l42 sig_type=std_logic lab=ibias}
C {sg13g2_pr/sg13_lv_pmos.sym} -2020 -780 0 0 {name=MB2 l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2000 -780 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -2020 -230 0 0 {name=MB1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2000 -230 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2040 -230 0 0 {name=l45 sig_type=std_logic lab=ibias}
C {sg13g2_pr/sg13_lv_pmos.sym} -1840 -780 0 0 {name=MB4 l=2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1820 -780 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1840 -640 0 0 {name=MB7 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1820 -640 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1840 -230 0 0 {name=MB3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1820 -230 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1860 -230 0 0 {name=l49 sig_type=std_logic lab=ibias}
C {lab_wire.sym} -1820 -710 0 0 {name=l50 sig_type=std_logic lab=vcpx}
C {sg13g2_pr/sg13_lv_pmos.sym} -1660 -780 0 0 {name=MB5 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1640 -780 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1680 -780 0 0 {name=l52 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} -1660 -230 0 0 {name=MB6 l=4u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1640 -230 0 1 {name=l53 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1480 -780 0 0 {name=MR1 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1460 -780 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1500 -780 0 0 {name=l55 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} -1480 -230 0 0 {name=MR2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1460 -230 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 -780 0 0 {name=MB10 l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1280 -780 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1320 -780 0 0 {name=l58 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 -560 0 0 {name=MB11 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1280 -560 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 -400 0 0 {name=MB12 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1280 -400 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1220 -680 0 1 {name=l61 sig_type=std_logic lab=vci}
C {lab_wire.sym} -1280 -500 0 0 {name=l62 sig_type=std_logic lab=vcis}
C {sg13g2_pr/sg13_lv_nmos.sym} -1120 -400 0 0 {name=MB8 l=0.5u w=18u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1100 -400 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1140 -400 0 0 {name=l64 sig_type=std_logic lab=vrefp}
C {sg13g2_pr/sg13_lv_nmos.sym} -1120 -230 0 0 {name=MB9 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1100 -230 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1140 -230 0 0 {name=l66 sig_type=std_logic lab=ibias}
C {lab_wire.sym} -1190 -320 0 0 {name=l67 sig_type=std_logic lab=vtr}
C {lab_pin.sym} -1940 -660 0 1 {name=l68 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -1760 -520 0 1 {name=l69 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -1580 -600 0 1 {name=l70 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -1400 -600 0 1 {name=l71 sig_type=std_logic lab=vbcm}
T {MB0: ibias diode, I0 in one 2/1 um finger} -2300 -40 0 0 0.15 0.15 {}
T {MB1, MB2: I0 into four folding-source fingers, so one finger carries I0/4} -2300 -15 0 0 0.15 0.15 {}
T {MB3, MB4, MB7: MB4 in triode under the cascode finger MB7 at 4x its density;} -2300 10 0 0 0.15 0.15 {}
T {the folding nodes sit 0.16 to 0.3 V under vdd at every corner and temperature} -2300 35 0 0 0.15 0.15 {}
T {MB5, MB6: vcn leaves the sinks 0.15 V at slow and the cascodes saturated at 110 C} -2300 60 0 0 0.15 0.15 {}
T {MR1, MR2: one sink finger at I0/4 gives vbcm, the gate level of the sink at 0.6 V output CM} -2300 85 0 0 0.15 0.15 {}
T {MB8: follower at the input pair density (I0/4 a finger), so vtr follows the tail from vrefp} -2300 110 0 0 0.15 0.15 {}
T {MB9: sinks I0 of MB8 and I0 of the stack} -2300 135 0 0 0.15 0.15 {}
T {MB10, MB11: one input cascode finger at I0, twice the density of MIC1 and MIC2} -2300 160 0 0 0.15 0.15 {}
T {MB12: sets the pair Vds, 3/1 um leaves the pair 43 mV and MIC1 28 mV over Vdsat at fast and 110 C} -2300 185 0 0 0.15 0.15 {}
T {switched-capacitor CMFB} 700 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -500 0 0 {name=MNOp1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -500 0 1 {name=MPOp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -500 0 1 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -500 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -500 0 0 {name=l74 sig_type=std_logic lab=s}
C {lab_pin.sym} 840 -500 0 1 {name=l75 sig_type=std_logic lab=sb}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 0 {name=MNRp1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -300 0 1 {name=MPRp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -300 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -300 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -300 0 0 {name=l78 sig_type=std_logic lab=t}
C {lab_pin.sym} 840 -300 0 1 {name=l79 sig_type=std_logic lab=tb}
C {lab_pin.sym} 720 -580 0 0 {name=l80 sig_type=std_logic lab=outp}
C {lab_pin.sym} 720 -220 0 0 {name=l81 sig_type=std_logic lab=vrefp}
C {sg13g2_pr/cap_cmim.sym} 900 -430 0 0 {name=CRp1 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 960 -340 0 0 {name=CP12 model=cparasitic C=2f spiceprefix=X}
C {lab_wire.sym} 840 -400 0 0 {name=l82 sig_type=std_logic lab=rp1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -500 0 0 {name=MNOp2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -500 0 1 {name=MPOp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -500 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 -500 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 -500 0 0 {name=l85 sig_type=std_logic lab=s}
C {lab_pin.sym} 1200 -500 0 1 {name=l86 sig_type=std_logic lab=sb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -300 0 0 {name=MNRp2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -300 0 1 {name=MPRp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -300 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 -300 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 -300 0 0 {name=l89 sig_type=std_logic lab=t}
C {lab_pin.sym} 1200 -300 0 1 {name=l90 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1080 -580 0 0 {name=l91 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1080 -220 0 0 {name=l92 sig_type=std_logic lab=vrefn}
C {sg13g2_pr/cap_cmim.sym} 1260 -430 0 0 {name=CRp2 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1320 -340 0 0 {name=CP13 model=cparasitic C=2f spiceprefix=X}
C {lab_wire.sym} 1200 -400 0 0 {name=l93 sig_type=std_logic lab=rp2}
C {lab_wire.sym} 1340 -620 0 0 {name=l94 sig_type=std_logic lab=xp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -500 0 0 {name=MNCp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -500 0 1 {name=MPCp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -500 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 -500 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -500 0 0 {name=l97 sig_type=std_logic lab=s}
C {lab_pin.sym} 1540 -500 0 1 {name=l98 sig_type=std_logic lab=sb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -500 0 0 {name=MNBp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -500 0 1 {name=MPBp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -500 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 -500 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -500 0 0 {name=l101 sig_type=std_logic lab=t}
C {lab_pin.sym} 1780 -500 0 1 {name=l102 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1660 -420 0 0 {name=l103 sig_type=std_logic lab=vbcm}
C {sg13g2_pr/cap_cmim.sym} 1420 -330 0 0 {name=CS1 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1360 -420 0 0 {name=l104 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1420 -260 0 0 {name=l105 sig_type=std_logic lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 -500 0 0 {name=MNOn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2070 -500 0 1 {name=MPOn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1970 -500 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2050 -500 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1930 -500 0 0 {name=l108 sig_type=std_logic lab=s}
C {lab_pin.sym} 2090 -500 0 1 {name=l109 sig_type=std_logic lab=sb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 -300 0 0 {name=MNRn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2070 -300 0 1 {name=MPRn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1970 -300 0 1 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2050 -300 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1930 -300 0 0 {name=l112 sig_type=std_logic lab=t}
C {lab_pin.sym} 2090 -300 0 1 {name=l113 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1970 -580 0 0 {name=l114 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1970 -220 0 0 {name=l115 sig_type=std_logic lab=vrefp}
C {sg13g2_pr/cap_cmim.sym} 2150 -430 0 0 {name=CRn1 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2210 -340 0 0 {name=CP14 model=cparasitic C=2f spiceprefix=X}
C {lab_wire.sym} 2090 -400 0 0 {name=l116 sig_type=std_logic lab=rn1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2310 -500 0 0 {name=MNOn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2430 -500 0 1 {name=MPOn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2330 -500 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2410 -500 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2290 -500 0 0 {name=l119 sig_type=std_logic lab=s}
C {lab_pin.sym} 2450 -500 0 1 {name=l120 sig_type=std_logic lab=sb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2310 -300 0 0 {name=MNRn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2430 -300 0 1 {name=MPRn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2330 -300 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2410 -300 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2290 -300 0 0 {name=l123 sig_type=std_logic lab=t}
C {lab_pin.sym} 2450 -300 0 1 {name=l124 sig_type=std_logic lab=tb}
C {lab_pin.sym} 2330 -580 0 0 {name=l125 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2330 -220 0 0 {name=l126 sig_type=std_logic lab=vrefn}
C {sg13g2_pr/cap_cmim.sym} 2510 -430 0 0 {name=CRn2 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2570 -340 0 0 {name=CP15 model=cparasitic C=2f spiceprefix=X}
C {lab_wire.sym} 2450 -400 0 0 {name=l127 sig_type=std_logic lab=rn2}
C {lab_wire.sym} 2590 -620 0 0 {name=l128 sig_type=std_logic lab=xn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 -500 0 0 {name=MNCn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2770 -500 0 1 {name=MPCn l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2670 -500 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2750 -500 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2630 -500 0 0 {name=l131 sig_type=std_logic lab=s}
C {lab_pin.sym} 2790 -500 0 1 {name=l132 sig_type=std_logic lab=sb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2890 -500 0 0 {name=MNBn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3010 -500 0 1 {name=MPBn l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2910 -500 0 1 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2990 -500 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2870 -500 0 0 {name=l135 sig_type=std_logic lab=t}
C {lab_pin.sym} 3030 -500 0 1 {name=l136 sig_type=std_logic lab=tb}
C {lab_pin.sym} 2910 -420 0 0 {name=l137 sig_type=std_logic lab=vbcm}
C {sg13g2_pr/cap_cmim.sym} 2670 -330 0 0 {name=CS2 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2610 -420 0 0 {name=l138 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 2670 -260 0 0 {name=l139 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cpara.sym} 3150 -330 0 0 {name=CP9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3150 -360 0 0 {name=l140 sig_type=std_logic lab=cmc}
T {CS1, CS2: sense caps 100 fF, twice the reference units} 1500 40 0 0 0.15 0.15 {}
T {CRp1 to CRn2: 25 fF units, one on vrefp and one on vrefn average to the 0.6 V output CM} 1500 65 0 0 0.15 0.15 {}
T {switches: minimum gates, the CMFB nodes move a few millivolts a cycle} 1500 90 0 0 0.15 0.15 {}
T {wire loads} 700 40 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 800 150 0 0 {name=CP1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 120 0 0 {name=l141 sig_type=std_logic lab=outp}
C {lab_pin.sym} 800 180 0 0 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 940 150 0 0 {name=CP2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 940 120 0 0 {name=l143 sig_type=std_logic lab=outn}
C {lab_pin.sym} 940 180 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 150 0 0 {name=CP3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1080 120 0 0 {name=l145 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1080 180 0 0 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1220 150 0 0 {name=CP4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1220 120 0 0 {name=l147 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1220 180 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1360 150 0 0 {name=CP5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1360 120 0 0 {name=l149 sig_type=std_logic lab=s}
C {lab_pin.sym} 1360 180 0 0 {name=l150 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 150 0 0 {name=CP6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 120 0 0 {name=l151 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1500 180 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1640 150 0 0 {name=CP7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1640 120 0 0 {name=l153 sig_type=std_logic lab=t}
C {lab_pin.sym} 1640 180 0 0 {name=l154 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1780 150 0 0 {name=CP8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1780 120 0 0 {name=l155 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1780 180 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1920 150 0 0 {name=CP10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1920 120 0 0 {name=l157 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1920 180 0 0 {name=l158 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2060 150 0 0 {name=CP11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2060 120 0 0 {name=l159 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2060 180 0 0 {name=l160 sig_type=std_logic lab=vss}
