v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1500 -640 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1500 -610 0 0 {name=p2 lab=vss}
C {ipin.sym} -1500 -580 0 0 {name=p3 lab=sump}
C {ipin.sym} -1500 -550 0 0 {name=p4 lab=sumn}
C {opin.sym} -1500 -520 0 0 {name=p5 lab=outp}
C {opin.sym} -1500 -490 0 0 {name=p6 lab=outn}
C {ipin.sym} -1500 -460 0 0 {name=p7 lab=ibias}
C {ipin.sym} -1500 -430 0 0 {name=p8 lab=vrefp}
C {ipin.sym} -1500 -400 0 0 {name=p9 lab=vrefn}
C {ipin.sym} -1500 -370 0 0 {name=p10 lab=s}
C {ipin.sym} -1500 -340 0 0 {name=p11 lab=sb}
C {ipin.sym} -1500 -310 0 0 {name=p12 lab=t}
C {ipin.sym} -1500 -280 0 0 {name=p13 lab=tb}
T {vdd} -1100 -670 0 0 0.3 0.3 {}
T {vss} -1100 60 0 0 0.3 0.3 {}
N -1100 -600 2000 -600 {}
N -1100 40 2000 40 {}
C {lab_pin.sym} -1100 -600 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1100 40 0 0 {name=l2 sig_type=std_logic lab=vss}
T {folded cascode: p half on the left, n half mirrored} 250 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -500 0 0 {name=MPS1 l=2u w=608u ng=19 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -500 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 -500 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -380 0 0 {name=MPC1 l=1.5u w=300u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -380 0 0 {name=l5 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 420 -380 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -260 0 0 {name=MNC1 l=2u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -260 0 0 {name=l7 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 420 -260 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -140 0 0 {name=MNS1 l=4u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -140 0 0 {name=l9 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 420 -140 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -140 0 0 {name=MNF1 l=4u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 -140 0 0 {name=l11 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 270 -140 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -140 0 0 {name=MI1 l=1u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -140 0 0 {name=l13 sig_type=std_logic lab=sump}
C {lab_pin.sym} 620 -140 0 1 {name=l14 sig_type=std_logic lab=vss}
N 420 -600 420 -530 {}
N 420 -470 420 -440 {}
N 420 -440 420 -410 {}
C {lab_wire.sym} 420 -440 0 0 {name=l15 sig_type=std_logic lab=foldp}
N 420 -350 420 -320 {}
N 420 -320 420 -290 {}
N 420 -230 420 -200 {}
N 420 -200 420 -170 {}
C {lab_wire.sym} 420 -200 0 0 {name=l16 sig_type=std_logic lab=sinkp}
N 420 -200 270 -200 {}
N 270 -200 270 -170 {}
N 420 -110 420 40 {}
N 270 -110 270 40 {}
N 620 -170 620 -440 {}
N 620 -440 420 -440 {}
N 620 -110 620 -80 {}
N 620 -80 720 -80 {}
C {lab_wire.sym} 620 -80 0 0 {name=l17 sig_type=std_logic lab=tail}
N 420 -320 520 -320 {}
C {lab_pin.sym} 520 -320 0 1 {name=l18 sig_type=std_logic lab=outp}
T {MPS: 19 units of the 10 uA source, 32u/2u a unit;
Vsd 0.26 V at slow and 110 C} 90 -470 0 0 0.12 0.12 {}
T {MPC: 4 units of current at 75u/1.5u a unit;
L 1.5 um for gm ro, Vsd 0.17 V at the +0.3 V edge} 90 -350 0 0 0.12 0.12 {}
T {MNC: L 2 um and weak inversion
so Vdsat fits 0.35 V with MNS at 110 C} -160 -230 0 0 0.12 0.12 {}
T {MNS, MNF: L 4 um for output resistance;
half on vbcm, half on the CMFB node cmc} -160 -90 0 0 0.12 0.12 {}
T {MI: 160u/1u, gm/Id 14 at 150 uA; L 1 um for gain
without a cascode, 0.75 pF on the summing node} 640 -210 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -500 0 1 {name=MPS2 l=2u w=608u ng=19 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -500 0 1 {name=l19 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 980 -500 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -380 0 1 {name=MPC2 l=1.5u w=300u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -380 0 1 {name=l21 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 980 -380 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -260 0 1 {name=MNC2 l=2u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -260 0 1 {name=l23 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 980 -260 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -140 0 1 {name=MNS2 l=4u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -140 0 1 {name=l25 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 980 -140 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 -140 0 1 {name=MNF2 l=4u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 -140 0 1 {name=l27 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1130 -140 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -140 0 1 {name=MI2 l=1u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -140 0 1 {name=l29 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 780 -140 0 0 {name=l30 sig_type=std_logic lab=vss}
N 980 -600 980 -530 {}
N 980 -470 980 -440 {}
N 980 -440 980 -410 {}
C {lab_wire.sym} 980 -440 0 0 {name=l31 sig_type=std_logic lab=foldn}
N 980 -350 980 -320 {}
N 980 -320 980 -290 {}
N 980 -230 980 -200 {}
N 980 -200 980 -170 {}
C {lab_wire.sym} 980 -200 0 0 {name=l32 sig_type=std_logic lab=sinkn}
N 980 -200 1130 -200 {}
N 1130 -200 1130 -170 {}
N 980 -110 980 40 {}
N 1130 -110 1130 40 {}
N 780 -170 780 -440 {}
N 780 -440 980 -440 {}
N 780 -110 780 -80 {}
N 780 -80 720 -80 {}
C {lab_wire.sym} 780 -80 0 0 {name=l33 sig_type=std_logic lab=tail}
N 980 -320 880 -320 {}
C {lab_pin.sym} 880 -320 0 0 {name=l34 sig_type=std_logic lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -20 0 0 {name=MT l=1u w=60u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -20 0 0 {name=l35 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 720 -20 0 1 {name=l36 sig_type=std_logic lab=vss}
N 720 -80 720 -50 {}
N 720 10 720 40 {}
T {MT: 30 units of ibias, 300 uA at 10 uA} 745 0 0 0 0.12 0.12 {}
T {bias from ibias, one 10 uA unit a branch} -1080 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -140 0 0 {name=MB0 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -140 0 1 {name=l37 sig_type=std_logic lab=vss}
N -980 -170 -980 -200 {}
N -980 -200 -1040 -200 {}
N -1040 -200 -1040 -140 {}
N -1040 -140 -1020 -140 {}
C {lab_pin.sym} -980 -200 0 1 {name=l38 sig_type=std_logic lab=ibias}
N -980 -110 -980 40 {}
T {MB0: ibias diode,
2u/1u a unit} -1080 -90 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -880 -500 0 0 {name=MB2 l=2u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -860 -500 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -880 -140 0 0 {name=MB1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -900 -140 0 0 {name=l40 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -860 -140 0 1 {name=l41 sig_type=std_logic lab=vss}
N -860 -600 -860 -530 {}
N -860 -470 -860 -420 {}
N -860 -420 -860 -170 {}
N -900 -500 -920 -500 {}
N -920 -500 -920 -420 {}
N -920 -420 -860 -420 {}
C {lab_pin.sym} -860 -380 0 1 {name=l42 sig_type=std_logic lab=vbp}
N -860 -420 -860 -380 {}
N -860 -110 -860 40 {}
T {MB2: PMOS unit diode} -840 -470 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} -700 -500 0 0 {name=RP w=1e-6 l=75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {RP 75 um: the MPS Vsd above
the MPC replica, tracks the bias} -675 -510 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 -380 0 0 {name=MB4 l=1.5u w=75u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -700 -380 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 -140 0 0 {name=MB3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -740 -140 0 0 {name=l44 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -700 -140 0 1 {name=l45 sig_type=std_logic lab=vss}
N -700 -600 -700 -530 {}
N -700 -470 -700 -410 {}
C {lab_wire.sym} -700 -470 0 0 {name=l46 sig_type=std_logic lab=xcp}
N -700 -350 -700 -300 {}
N -700 -300 -700 -170 {}
N -740 -380 -760 -380 {}
N -760 -380 -760 -300 {}
N -760 -300 -700 -300 {}
C {lab_pin.sym} -700 -250 0 1 {name=l47 sig_type=std_logic lab=vcp}
N -700 -300 -700 -250 {}
N -700 -110 -700 40 {}
T {MB4: MPC at its density} -680 -330 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 -500 0 0 {name=MB5 l=2u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -540 -500 0 0 {name=l48 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -500 -500 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 -260 0 0 {name=MB6 l=2u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -500 -260 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -500 -150 0 0 {name=RN w=1e-6 l=6.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} -500 -60 0 0 {name=RH w=1e-6 l=8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {RN 1.8k rppd and RH 12k rhigh set the MNS Vds below
the MNC replica: I R rises 1.3 times from -20 to 110 C,
like the sinks' Vdsat, where rppd alone gives 1.7 times} -475 -70 0 0 0.12 0.12 {}
N -500 -600 -500 -530 {}
N -500 -470 -500 -320 {}
N -500 -320 -500 -290 {}
N -540 -260 -560 -260 {}
N -560 -260 -560 -320 {}
N -560 -320 -500 -320 {}
C {lab_pin.sym} -500 -350 0 1 {name=l51 sig_type=std_logic lab=vcn}
N -500 -350 -500 -320 {}
N -500 -230 -500 -180 {}
C {lab_wire.sym} -500 -230 0 0 {name=l52 sig_type=std_logic lab=ycn}
N -500 -120 -500 -90 {}
N -500 -30 -500 40 {}
T {MB6: MNC at its density} -480 -210 0 0 0.12 0.12 {}
T {half-circuit replica at 1/19: vbcm} 1560 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -500 0 0 {name=MR1 l=2u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -500 0 0 {name=l53 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1620 -500 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -380 0 0 {name=MR4 l=1.5u w=15.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -380 0 0 {name=l55 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1620 -380 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -260 0 0 {name=MR5 l=2u w=16.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -260 0 0 {name=l57 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1620 -260 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -140 0 0 {name=MR6 l=4u w=13.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -140 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -260 0 0 {name=MR2 l=1u w=8.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -260 0 0 {name=l60 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1820 -260 0 1 {name=l61 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -140 0 0 {name=MR3 l=1u w=1.58u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -140 0 0 {name=l62 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1820 -140 0 1 {name=l63 sig_type=std_logic lab=vss}
N 1620 -600 1620 -530 {}
N 1620 -470 1620 -440 {}
N 1620 -440 1620 -410 {}
C {lab_wire.sym} 1620 -440 0 0 {name=l64 sig_type=std_logic lab=rfold}
N 1620 -440 1820 -440 {}
N 1820 -440 1820 -290 {}
N 1620 -350 1620 -320 {}
N 1620 -320 1620 -290 {}
N 1620 -230 1620 -170 {}
C {lab_wire.sym} 1620 -230 0 0 {name=l65 sig_type=std_logic lab=rsink}
N 1580 -140 1540 -140 {}
N 1540 -140 1540 -320 {}
N 1540 -320 1620 -320 {}
C {lab_pin.sym} 1540 -320 0 0 {name=l66 sig_type=std_logic lab=vbcm}
N 1820 -230 1820 -170 {}
C {lab_wire.sym} 1820 -230 0 0 {name=l67 sig_type=std_logic lab=rtail}
N 1620 -110 1620 40 {}
N 1820 -110 1820 40 {}
T {MR2, MR3: input pair and tail at 1/19
of the half circuit, gate on vrefp} 1840 -210 0 0 0.12 0.12 {}
T {MR6: both sink halves at 1/19} 1640 -90 0 0 0.12 0.12 {}
T {switched-capacitor CMFB: references in T, outputs in S} 0 120 0 0 0.25 0.25 {}
T {CS 300 fF senses the output CM; three 25 fF units, one on vrefp and two on vrefn, average to 0.5 V} 0 150 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=CS1 model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 120 260 0 0 {name=CS2 model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l68 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 0 290 0 0 {name=l69 sig_type=std_logic lab=outp}
C {lab_pin.sym} 120 230 0 0 {name=l70 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 120 290 0 0 {name=l71 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 360 250 0 0 {name=CRp1 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
N 360 200 360 220 {}
N 360 280 360 300 {}
C {lab_wire.sym} 360 280 0 0 {name=l72 sig_type=std_logic lab=rp1}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 360 0 0 {name=MNOp1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 360 0 0 {name=l73 sig_type=std_logic lab=s}
C {lab_pin.sym} 260 390 0 0 {name=l74 sig_type=std_logic lab=outp}
C {lab_pin.sym} 260 360 0 1 {name=l75 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 360 0 0 {name=MPOp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 360 0 0 {name=l76 sig_type=std_logic lab=sb}
C {lab_pin.sym} 320 390 0 0 {name=l77 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 360 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 360 0 0 {name=MNRp1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 360 0 0 {name=l79 sig_type=std_logic lab=t}
C {lab_pin.sym} 420 390 0 0 {name=l80 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 420 360 0 1 {name=l81 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 360 0 0 {name=MPRp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 360 0 0 {name=l82 sig_type=std_logic lab=tb}
C {lab_pin.sym} 480 390 0 0 {name=l83 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 480 360 0 1 {name=l84 sig_type=std_logic lab=vdd}
N 260 330 260 300 {}
N 260 300 320 300 {}
N 320 300 360 300 {}
N 360 300 420 300 {}
N 420 300 480 300 {}
N 480 300 550 300 {}
N 320 330 320 300 {}
N 420 330 420 300 {}
N 480 330 480 300 {}
C {sg13g2_pr/cap_cpara.sym} 550 330 0 0 {name=CP12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 550 360 0 0 {name=l85 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 660 250 0 0 {name=CRp2 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
N 660 200 660 220 {}
N 660 280 660 300 {}
C {lab_wire.sym} 660 280 0 0 {name=l86 sig_type=std_logic lab=rp2}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 360 0 0 {name=MNOp2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 360 0 0 {name=l87 sig_type=std_logic lab=s}
C {lab_pin.sym} 560 390 0 0 {name=l88 sig_type=std_logic lab=outp}
C {lab_pin.sym} 560 360 0 1 {name=l89 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 360 0 0 {name=MPOp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 360 0 0 {name=l90 sig_type=std_logic lab=sb}
C {lab_pin.sym} 620 390 0 0 {name=l91 sig_type=std_logic lab=outp}
C {lab_pin.sym} 620 360 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 360 0 0 {name=MNRp2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 360 0 0 {name=l93 sig_type=std_logic lab=t}
C {lab_pin.sym} 720 390 0 0 {name=l94 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 720 360 0 1 {name=l95 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 360 0 0 {name=MPRp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 360 0 0 {name=l96 sig_type=std_logic lab=tb}
C {lab_pin.sym} 780 390 0 0 {name=l97 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 780 360 0 1 {name=l98 sig_type=std_logic lab=vdd}
N 560 330 560 300 {}
N 560 300 620 300 {}
N 620 300 660 300 {}
N 660 300 720 300 {}
N 720 300 780 300 {}
N 780 300 850 300 {}
N 620 330 620 300 {}
N 720 330 720 300 {}
N 780 330 780 300 {}
C {sg13g2_pr/cap_cpara.sym} 850 330 0 0 {name=CP13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 850 360 0 0 {name=l99 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 250 0 0 {name=CRp3 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
N 960 200 960 220 {}
N 960 280 960 300 {}
C {lab_wire.sym} 960 280 0 0 {name=l100 sig_type=std_logic lab=rp3}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 360 0 0 {name=MNOp3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 360 0 0 {name=l101 sig_type=std_logic lab=s}
C {lab_pin.sym} 860 390 0 0 {name=l102 sig_type=std_logic lab=outp}
C {lab_pin.sym} 860 360 0 1 {name=l103 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 360 0 0 {name=MPOp3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 360 0 0 {name=l104 sig_type=std_logic lab=sb}
C {lab_pin.sym} 920 390 0 0 {name=l105 sig_type=std_logic lab=outp}
C {lab_pin.sym} 920 360 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 360 0 0 {name=MNRp3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 360 0 0 {name=l107 sig_type=std_logic lab=t}
C {lab_pin.sym} 1020 390 0 0 {name=l108 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1020 360 0 1 {name=l109 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 360 0 0 {name=MPRp3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 360 0 0 {name=l110 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1080 390 0 0 {name=l111 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1080 360 0 1 {name=l112 sig_type=std_logic lab=vdd}
N 860 330 860 300 {}
N 860 300 920 300 {}
N 920 300 960 300 {}
N 960 300 1020 300 {}
N 1020 300 1080 300 {}
N 1080 300 1150 300 {}
N 920 330 920 300 {}
N 1020 330 1020 300 {}
N 1080 330 1080 300 {}
C {sg13g2_pr/cap_cpara.sym} 1150 330 0 0 {name=CP14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1150 360 0 0 {name=l113 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 360 0 0 {name=MNCp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 360 0 0 {name=l114 sig_type=std_logic lab=s}
C {lab_pin.sym} 1160 390 0 0 {name=l115 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1160 360 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 360 0 0 {name=MPCp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 360 0 0 {name=l117 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1220 390 0 0 {name=l118 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1220 360 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 360 0 0 {name=MNBp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 360 0 0 {name=l120 sig_type=std_logic lab=t}
C {lab_pin.sym} 1320 390 0 0 {name=l121 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 1320 360 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 360 0 0 {name=MPBp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 360 0 0 {name=l123 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1380 390 0 0 {name=l124 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 1380 360 0 1 {name=l125 sig_type=std_logic lab=vdd}
N 1160 330 1160 300 {}
N 1160 300 1220 300 {}
N 1220 300 1260 300 {}
N 1260 300 1320 300 {}
N 1320 300 1380 300 {}
N 1220 330 1220 300 {}
N 1320 330 1320 300 {}
N 1380 330 1380 300 {}
N 1260 300 1260 200 {}
C {lab_wire.sym} 1260 300 0 0 {name=l126 sig_type=std_logic lab=xp}
N 360 200 660 200 {}
N 660 200 960 200 {}
N 960 200 1260 200 {}
T {xp: on cmc in S, on vbcm in T} 1130 420 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 1560 250 0 0 {name=CRn1 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
N 1560 200 1560 220 {}
N 1560 280 1560 300 {}
C {lab_wire.sym} 1560 280 0 0 {name=l127 sig_type=std_logic lab=rn1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 360 0 0 {name=MNOn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 360 0 0 {name=l128 sig_type=std_logic lab=s}
C {lab_pin.sym} 1460 390 0 0 {name=l129 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1460 360 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 360 0 0 {name=MPOn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 360 0 0 {name=l131 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1520 390 0 0 {name=l132 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1520 360 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 360 0 0 {name=MNRn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 360 0 0 {name=l134 sig_type=std_logic lab=t}
C {lab_pin.sym} 1620 390 0 0 {name=l135 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1620 360 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 360 0 0 {name=MPRn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 360 0 0 {name=l137 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1680 390 0 0 {name=l138 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1680 360 0 1 {name=l139 sig_type=std_logic lab=vdd}
N 1460 330 1460 300 {}
N 1460 300 1520 300 {}
N 1520 300 1560 300 {}
N 1560 300 1620 300 {}
N 1620 300 1680 300 {}
N 1680 300 1750 300 {}
N 1520 330 1520 300 {}
N 1620 330 1620 300 {}
N 1680 330 1680 300 {}
C {sg13g2_pr/cap_cpara.sym} 1750 330 0 0 {name=CP15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1750 360 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1860 250 0 0 {name=CRn2 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
N 1860 200 1860 220 {}
N 1860 280 1860 300 {}
C {lab_wire.sym} 1860 280 0 0 {name=l141 sig_type=std_logic lab=rn2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 360 0 0 {name=MNOn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 360 0 0 {name=l142 sig_type=std_logic lab=s}
C {lab_pin.sym} 1760 390 0 0 {name=l143 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1760 360 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 360 0 0 {name=MPOn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 360 0 0 {name=l145 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1820 390 0 0 {name=l146 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1820 360 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 360 0 0 {name=MNRn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 360 0 0 {name=l148 sig_type=std_logic lab=t}
C {lab_pin.sym} 1920 390 0 0 {name=l149 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1920 360 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 360 0 0 {name=MPRn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 360 0 0 {name=l151 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1980 390 0 0 {name=l152 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1980 360 0 1 {name=l153 sig_type=std_logic lab=vdd}
N 1760 330 1760 300 {}
N 1760 300 1820 300 {}
N 1820 300 1860 300 {}
N 1860 300 1920 300 {}
N 1920 300 1980 300 {}
N 1980 300 2050 300 {}
N 1820 330 1820 300 {}
N 1920 330 1920 300 {}
N 1980 330 1980 300 {}
C {sg13g2_pr/cap_cpara.sym} 2050 330 0 0 {name=CP16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2050 360 0 0 {name=l154 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2160 250 0 0 {name=CRn3 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
N 2160 200 2160 220 {}
N 2160 280 2160 300 {}
C {lab_wire.sym} 2160 280 0 0 {name=l155 sig_type=std_logic lab=rn3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 360 0 0 {name=MNOn3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 360 0 0 {name=l156 sig_type=std_logic lab=s}
C {lab_pin.sym} 2060 390 0 0 {name=l157 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2060 360 0 1 {name=l158 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 360 0 0 {name=MPOn3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 360 0 0 {name=l159 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2120 390 0 0 {name=l160 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2120 360 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 360 0 0 {name=MNRn3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 360 0 0 {name=l162 sig_type=std_logic lab=t}
C {lab_pin.sym} 2220 390 0 0 {name=l163 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 2220 360 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 360 0 0 {name=MPRn3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 360 0 0 {name=l165 sig_type=std_logic lab=tb}
C {lab_pin.sym} 2280 390 0 0 {name=l166 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 2280 360 0 1 {name=l167 sig_type=std_logic lab=vdd}
N 2060 330 2060 300 {}
N 2060 300 2120 300 {}
N 2120 300 2160 300 {}
N 2160 300 2220 300 {}
N 2220 300 2280 300 {}
N 2280 300 2350 300 {}
N 2120 330 2120 300 {}
N 2220 330 2220 300 {}
N 2280 330 2280 300 {}
C {sg13g2_pr/cap_cpara.sym} 2350 330 0 0 {name=CP17 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2350 360 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 360 0 0 {name=MNCn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 360 0 0 {name=l169 sig_type=std_logic lab=s}
C {lab_pin.sym} 2360 390 0 0 {name=l170 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 2360 360 0 1 {name=l171 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 360 0 0 {name=MPCn l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 360 0 0 {name=l172 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2420 390 0 0 {name=l173 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 2420 360 0 1 {name=l174 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 360 0 0 {name=MNBn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 360 0 0 {name=l175 sig_type=std_logic lab=t}
C {lab_pin.sym} 2520 390 0 0 {name=l176 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 2520 360 0 1 {name=l177 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 360 0 0 {name=MPBn l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 360 0 0 {name=l178 sig_type=std_logic lab=tb}
C {lab_pin.sym} 2580 390 0 0 {name=l179 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 2580 360 0 1 {name=l180 sig_type=std_logic lab=vdd}
N 2360 330 2360 300 {}
N 2360 300 2420 300 {}
N 2420 300 2460 300 {}
N 2460 300 2520 300 {}
N 2520 300 2580 300 {}
N 2420 330 2420 300 {}
N 2520 330 2520 300 {}
N 2580 330 2580 300 {}
N 2460 300 2460 200 {}
C {lab_wire.sym} 2460 300 0 0 {name=l181 sig_type=std_logic lab=xn}
N 1560 200 1860 200 {}
N 1860 200 2160 200 {}
N 2160 200 2460 200 {}
T {xn: on cmc in S, on vbcm in T} 2330 420 0 0 0.12 0.12 {}
T {switches 0.5u/0.13u and 1u/0.13u: the CMFB carries only charge} 0 470 0 0 0.12 0.12 {}
T {wire loads} 0 720 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 820 0 0 {name=CP1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 790 0 0 {name=l182 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 850 0 0 {name=l183 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 820 0 0 {name=CP2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 120 790 0 0 {name=l184 sig_type=std_logic lab=outn}
C {lab_pin.sym} 120 850 0 0 {name=l185 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 820 0 0 {name=CP3 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 240 790 0 0 {name=l186 sig_type=std_logic lab=sump}
C {lab_pin.sym} 240 850 0 0 {name=l187 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 820 0 0 {name=CP4 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 360 790 0 0 {name=l188 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 360 850 0 0 {name=l189 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 820 0 0 {name=CP5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 480 790 0 0 {name=l190 sig_type=std_logic lab=s}
C {lab_pin.sym} 480 850 0 0 {name=l191 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 820 0 0 {name=CP6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 790 0 0 {name=l192 sig_type=std_logic lab=sb}
C {lab_pin.sym} 600 850 0 0 {name=l193 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 820 0 0 {name=CP7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 720 790 0 0 {name=l194 sig_type=std_logic lab=t}
C {lab_pin.sym} 720 850 0 0 {name=l195 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 820 0 0 {name=CP8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 840 790 0 0 {name=l196 sig_type=std_logic lab=tb}
C {lab_pin.sym} 840 850 0 0 {name=l197 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 820 0 0 {name=CP9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 960 790 0 0 {name=l198 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 960 850 0 0 {name=l199 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 820 0 0 {name=CP10 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1080 790 0 0 {name=l200 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1080 850 0 0 {name=l201 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 820 0 0 {name=CP11 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1200 790 0 0 {name=l202 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1200 850 0 0 {name=l203 sig_type=std_logic lab=vss}
