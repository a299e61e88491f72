v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 60 0 0 {name=p3 lab=sump}
C {ipin.sym} -600 90 0 0 {name=p4 lab=sumn}
C {opin.sym} -600 120 0 0 {name=p5 lab=outp}
C {opin.sym} -600 150 0 0 {name=p6 lab=outn}
C {ipin.sym} -600 180 0 0 {name=p7 lab=ibias}
C {ipin.sym} -600 210 0 0 {name=p8 lab=vrefp}
C {ipin.sym} -600 240 0 0 {name=p9 lab=vrefn}
C {ipin.sym} -600 270 0 0 {name=p10 lab=s}
C {ipin.sym} -600 300 0 0 {name=p11 lab=sb}
C {ipin.sym} -600 330 0 0 {name=p12 lab=t}
C {ipin.sym} -600 360 0 0 {name=p13 lab=tb}
T {input pair and tail} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MI1 l=0.5u w=80u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=dinp}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=sump}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {input pair: 220 uA a side at typ for the settling row at slow and -20 C, L 0.5 um for output resistance} -20 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MI2 l=0.5u w=80u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=dinn}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MIC1 l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=vci}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=dinp}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {input cascode: L 1 um for a low threshold, so vci stays under vdd at slow and -20 C; gate on vci} 380 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MIC2 l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=vci}
C {lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=dinn}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MT l=1u w=92u ng=46 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {tail: 46 fingers of the ibias unit, 440 uA in the pair and 20 uA from the vci stack} 780 50 0 0 0.15 0.15 {}
T {folding sources and cascodes} 0 280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPS1 l=2u w=448u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l21 sig_type=std_logic lab=foldp}
C {lab_pin.sym} -20 400 0 0 {name=l22 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 370 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {folding sources: 28 units, 6 above half the pair current as in the first cut; L 2 um for output resistance} -20 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MPS2 l=2u w=448u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l25 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 180 400 0 0 {name=l26 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 370 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 400 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MPC1 l=0.5u w=50u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l29 sig_type=std_logic lab=outp}
C {lab_pin.sym} 380 400 0 0 {name=l30 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 420 370 0 0 {name=l31 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 420 400 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {PMOS cascode: 70 uA at gm/Id 12, L 0.5 um keeps the folding pole far above unity gain} 380 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MPC2 l=0.5u w=50u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=l33 sig_type=std_logic lab=outn}
C {lab_pin.sym} 580 400 0 0 {name=l34 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 620 370 0 0 {name=l35 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 620 400 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MNC1 l=1u w=76u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l37 sig_type=std_logic lab=outp}
C {lab_pin.sym} 780 400 0 0 {name=l38 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 820 430 0 0 {name=l39 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 820 400 0 0 {name=l40 sig_type=std_logic lab=vss}
T {NMOS cascode: gm/Id 18 so it stays saturated down to a 0.35 V output} 780 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MNC2 l=1u w=76u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l41 sig_type=std_logic lab=outn}
C {lab_pin.sym} 980 400 0 0 {name=l42 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1020 430 0 0 {name=l43 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 1020 400 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MNS1 l=2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l45 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 1180 400 0 0 {name=l46 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 1220 430 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l48 sig_type=std_logic lab=vss}
T {fixed half of the sink, gate on the replica bias vbcm} 1180 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MNS2 l=2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l49 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 1380 400 0 0 {name=l50 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 1420 430 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 400 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MNF1 l=2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l53 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 1580 400 0 0 {name=l54 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1620 430 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 400 0 0 {name=l56 sig_type=std_logic lab=vss}
T {CMFB half of the sink, gate on cmc} 1580 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MNF2 l=2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l57 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 1780 400 0 0 {name=l58 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1820 430 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 400 0 0 {name=l60 sig_type=std_logic lab=vss}
T {bias from ibias} 0 680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MB0 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l61 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 800 0 0 {name=l62 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 830 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l64 sig_type=std_logic lab=vss}
T {ibias diode: 10 uA unit, 2 um finger, L 1 um} -20 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MB1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l65 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 180 800 0 0 {name=l66 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 830 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 800 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MB2 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 830 0 0 {name=l69 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 380 800 0 0 {name=l70 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 770 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 800 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {PMOS 10 uA unit diode, one finger of the folding source} 380 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MB3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l73 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 580 800 0 0 {name=l74 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 830 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=MB5 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 830 0 0 {name=l81 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 980 800 0 0 {name=l82 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1020 770 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 800 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MBP3 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l300 sig_type=std_logic lab=xcp}
C {lab_pin.sym} 780 800 0 0 {name=l301 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 820 830 0 0 {name=l302 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 820 800 0 0 {name=l303 sig_type=std_logic lab=vdd}
T {vcp replica: one MPC finger near its density} 780 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=MBP4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l304 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 800 0 0 {name=l305 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1420 830 0 0 {name=l306 sig_type=std_logic lab=xcp}
C {lab_pin.sym} 1420 800 0 0 {name=l307 sig_type=std_logic lab=vdd}
T {triode, leaves MPS 15 to 45 mV over Vdsat at the +-0.3 V edges at every corner} 1380 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MBN3 l=1u w=9.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l308 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1180 800 0 0 {name=l309 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1220 830 0 0 {name=l310 sig_type=std_logic lab=xcn}
C {lab_pin.sym} 1220 800 0 0 {name=l311 sig_type=std_logic lab=vss}
T {vcn replica: one MNC finger near its density} 1180 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MBN4 l=4u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l312 sig_type=std_logic lab=xcn}
C {lab_pin.sym} 1580 800 0 0 {name=l313 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1620 830 0 0 {name=l314 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 800 0 0 {name=l315 sig_type=std_logic lab=vss}
T {triode, sets the sink Vds; W balances sink and MNC margins at 110 C} 1580 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=MBI1 l=2u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l316 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 800 0 0 {name=l317 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1820 830 0 0 {name=l318 sig_type=std_logic lab=vci}
C {lab_pin.sym} 1820 800 0 0 {name=l319 sig_type=std_logic lab=vdd}
T {two folding-source units feed the vci stack} 1780 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=MBI3 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l320 sig_type=std_logic lab=vci}
C {lab_pin.sym} 1980 800 0 0 {name=l321 sig_type=std_logic lab=vci}
C {lab_pin.sym} 2020 830 0 0 {name=l322 sig_type=std_logic lab=xci}
C {lab_pin.sym} 2020 800 0 0 {name=l323 sig_type=std_logic lab=vss}
T {vci replica: one MIC finger at its density} 1980 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 800 0 0 {name=MBI4 l=1u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 770 0 0 {name=l324 sig_type=std_logic lab=xci}
C {lab_pin.sym} 2180 800 0 0 {name=l325 sig_type=std_logic lab=vci}
C {lab_pin.sym} 2220 830 0 0 {name=l326 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2220 800 0 0 {name=l327 sig_type=std_logic lab=vss}
T {triode on the tail, sets the pair's Vds so vci follows the summing-node CM} 2180 850 0 0 0.15 0.15 {}
T {CMFB bias replica} 0 1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MR1 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l89 sig_type=std_logic lab=rfold}
C {lab_pin.sym} -20 1200 0 0 {name=l90 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 1170 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {half-circuit replica at 1/28 sets vbcm, the sink gate voltage at which the output CM equals the CMFB reference; MR3 trimmed 8% over its ratio as in the first cut} -20 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MR7 l=1u w=2.86u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l93 sig_type=std_logic lab=rfold}
C {lab_pin.sym} 180 1200 0 0 {name=l94 sig_type=std_logic lab=vci}
C {lab_pin.sym} 220 1230 0 0 {name=l95 sig_type=std_logic lab=rdin}
C {lab_pin.sym} 220 1200 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MR2 l=0.5u w=2.86u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l97 sig_type=std_logic lab=rdin}
C {lab_pin.sym} 380 1200 0 0 {name=l98 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 420 1230 0 0 {name=l99 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 420 1200 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MR3 l=1u w=1.70u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l101 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 580 1200 0 0 {name=l102 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 1230 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MR4 l=0.5u w=1.79u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1230 0 0 {name=l105 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 780 1200 0 0 {name=l106 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 820 1170 0 0 {name=l107 sig_type=std_logic lab=rfold}
C {lab_pin.sym} 820 1200 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=MR5 l=1u w=2.71u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l109 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 980 1200 0 0 {name=l110 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1020 1230 0 0 {name=l111 sig_type=std_logic lab=rsink}
C {lab_pin.sym} 1020 1200 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MR6 l=2u w=2.29u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l113 sig_type=std_logic lab=rsink}
C {lab_pin.sym} 1180 1200 0 0 {name=l114 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 1220 1230 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l116 sig_type=std_logic lab=vss}
T {CMFB sense and reference capacitors} 0 1480 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=CS1 model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l117 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 0 1630 0 0 {name=l118 sig_type=std_logic lab=outp}
T {sense caps 300 fF: light output load, 4 times the reference units} -20 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 1600 0 0 {name=CS2 model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1570 0 0 {name=l119 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 200 1630 0 0 {name=l120 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 400 1600 0 0 {name=CRp1 model=cap_cmim w=3.1e-6 l=3.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1570 0 0 {name=l121 sig_type=std_logic lab=xp}
C {lab_pin.sym} 400 1630 0 0 {name=l122 sig_type=std_logic lab=rp1}
T {reference units 15 fF: two on vrefp and three on vrefn average to 0.54 V, 75 fF a side as before} 380 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 1600 0 0 {name=CRp2 model=cap_cmim w=3.1e-6 l=3.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1570 0 0 {name=l123 sig_type=std_logic lab=xp}
C {lab_pin.sym} 600 1630 0 0 {name=l124 sig_type=std_logic lab=rp2}
C {sg13g2_pr/cap_cmim.sym} 800 1600 0 0 {name=CRp3 model=cap_cmim w=3.1e-6 l=3.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1570 0 0 {name=l125 sig_type=std_logic lab=xp}
C {lab_pin.sym} 800 1630 0 0 {name=l126 sig_type=std_logic lab=rp3}
C {sg13g2_pr/cap_cmim.sym} 1000 1600 0 0 {name=CRn1 model=cap_cmim w=3.1e-6 l=3.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1570 0 0 {name=l127 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1000 1630 0 0 {name=l128 sig_type=std_logic lab=rn1}
C {sg13g2_pr/cap_cmim.sym} 1200 1600 0 0 {name=CRn2 model=cap_cmim w=3.1e-6 l=3.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 0 {name=l129 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1200 1630 0 0 {name=l130 sig_type=std_logic lab=rn2}
C {sg13g2_pr/cap_cmim.sym} 1400 1600 0 0 {name=CRn3 model=cap_cmim w=3.1e-6 l=3.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1570 0 0 {name=l131 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1400 1630 0 0 {name=l132 sig_type=std_logic lab=rn3}
T {CMFB switches} 0 1880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MNOp1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l133 sig_type=std_logic lab=rp1}
C {lab_pin.sym} -20 2000 0 0 {name=l134 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 2030 0 0 {name=l135 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 2000 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2000 0 0 {name=MPOp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2030 0 0 {name=l137 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 2000 0 0 {name=l138 sig_type=std_logic lab=sb}
C {lab_pin.sym} 220 1970 0 0 {name=l139 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 220 2000 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2000 0 0 {name=MNRp1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1970 0 0 {name=l141 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 380 2000 0 0 {name=l142 sig_type=std_logic lab=t}
C {lab_pin.sym} 420 2030 0 0 {name=l143 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 420 2000 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2000 0 0 {name=MPRp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2030 0 0 {name=l145 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 580 2000 0 0 {name=l146 sig_type=std_logic lab=tb}
C {lab_pin.sym} 620 1970 0 0 {name=l147 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 620 2000 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2000 0 0 {name=MNOp2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1970 0 0 {name=l149 sig_type=std_logic lab=rp2}
C {lab_pin.sym} 780 2000 0 0 {name=l150 sig_type=std_logic lab=s}
C {lab_pin.sym} 820 2030 0 0 {name=l151 sig_type=std_logic lab=outp}
C {lab_pin.sym} 820 2000 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2000 0 0 {name=MPOp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2030 0 0 {name=l153 sig_type=std_logic lab=outp}
C {lab_pin.sym} 980 2000 0 0 {name=l154 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1020 1970 0 0 {name=l155 sig_type=std_logic lab=rp2}
C {lab_pin.sym} 1020 2000 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=MNRp2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 0 {name=l157 sig_type=std_logic lab=rp2}
C {lab_pin.sym} 1180 2000 0 0 {name=l158 sig_type=std_logic lab=t}
C {lab_pin.sym} 1220 2030 0 0 {name=l159 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1220 2000 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2000 0 0 {name=MPRp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2030 0 0 {name=l161 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1380 2000 0 0 {name=l162 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1420 1970 0 0 {name=l163 sig_type=std_logic lab=rp2}
C {lab_pin.sym} 1420 2000 0 0 {name=l164 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2000 0 0 {name=MNOp3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 0 {name=l165 sig_type=std_logic lab=rp3}
C {lab_pin.sym} 1580 2000 0 0 {name=l166 sig_type=std_logic lab=s}
C {lab_pin.sym} 1620 2030 0 0 {name=l167 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1620 2000 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2000 0 0 {name=MPOp3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2030 0 0 {name=l169 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1780 2000 0 0 {name=l170 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1820 1970 0 0 {name=l171 sig_type=std_logic lab=rp3}
C {lab_pin.sym} 1820 2000 0 0 {name=l172 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2000 0 0 {name=MNRp3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1970 0 0 {name=l173 sig_type=std_logic lab=rp3}
C {lab_pin.sym} 1980 2000 0 0 {name=l174 sig_type=std_logic lab=t}
C {lab_pin.sym} 2020 2030 0 0 {name=l175 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 2020 2000 0 0 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 2000 0 0 {name=MPRp3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 2030 0 0 {name=l177 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 2180 2000 0 0 {name=l178 sig_type=std_logic lab=tb}
C {lab_pin.sym} 2220 1970 0 0 {name=l179 sig_type=std_logic lab=rp3}
C {lab_pin.sym} 2220 2000 0 0 {name=l180 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2000 0 0 {name=MNCp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1970 0 0 {name=l181 sig_type=std_logic lab=xp}
C {lab_pin.sym} 2380 2000 0 0 {name=l182 sig_type=std_logic lab=s}
C {lab_pin.sym} 2420 2030 0 0 {name=l183 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 2420 2000 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 2000 0 0 {name=MPCp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 2030 0 0 {name=l185 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 2580 2000 0 0 {name=l186 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2620 1970 0 0 {name=l187 sig_type=std_logic lab=xp}
C {lab_pin.sym} 2620 2000 0 0 {name=l188 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2000 0 0 {name=MNBp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1970 0 0 {name=l189 sig_type=std_logic lab=xp}
C {lab_pin.sym} 2780 2000 0 0 {name=l190 sig_type=std_logic lab=t}
C {lab_pin.sym} 2820 2030 0 0 {name=l191 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 2820 2000 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 2000 0 0 {name=MPBp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 2030 0 0 {name=l193 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 2980 2000 0 0 {name=l194 sig_type=std_logic lab=tb}
C {lab_pin.sym} 3020 1970 0 0 {name=l195 sig_type=std_logic lab=xp}
C {lab_pin.sym} 3020 2000 0 0 {name=l196 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 2000 0 0 {name=MNOn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1970 0 0 {name=l197 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 3180 2000 0 0 {name=l198 sig_type=std_logic lab=s}
C {lab_pin.sym} 3220 2030 0 0 {name=l199 sig_type=std_logic lab=outn}
C {lab_pin.sym} 3220 2000 0 0 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 2000 0 0 {name=MPOn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 2030 0 0 {name=l201 sig_type=std_logic lab=outn}
C {lab_pin.sym} 3380 2000 0 0 {name=l202 sig_type=std_logic lab=sb}
C {lab_pin.sym} 3420 1970 0 0 {name=l203 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 3420 2000 0 0 {name=l204 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 2000 0 0 {name=MNRn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1970 0 0 {name=l205 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 3580 2000 0 0 {name=l206 sig_type=std_logic lab=t}
C {lab_pin.sym} 3620 2030 0 0 {name=l207 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 3620 2000 0 0 {name=l208 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 2000 0 0 {name=MPRn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 2030 0 0 {name=l209 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 3780 2000 0 0 {name=l210 sig_type=std_logic lab=tb}
C {lab_pin.sym} 3820 1970 0 0 {name=l211 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 3820 2000 0 0 {name=l212 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 2000 0 0 {name=MNOn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 1970 0 0 {name=l213 sig_type=std_logic lab=rn2}
C {lab_pin.sym} 3980 2000 0 0 {name=l214 sig_type=std_logic lab=s}
C {lab_pin.sym} 4020 2030 0 0 {name=l215 sig_type=std_logic lab=outn}
C {lab_pin.sym} 4020 2000 0 0 {name=l216 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 2000 0 0 {name=MPOn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 2030 0 0 {name=l217 sig_type=std_logic lab=outn}
C {lab_pin.sym} 4180 2000 0 0 {name=l218 sig_type=std_logic lab=sb}
C {lab_pin.sym} 4220 1970 0 0 {name=l219 sig_type=std_logic lab=rn2}
C {lab_pin.sym} 4220 2000 0 0 {name=l220 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 2000 0 0 {name=MNRn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 1970 0 0 {name=l221 sig_type=std_logic lab=rn2}
C {lab_pin.sym} 4380 2000 0 0 {name=l222 sig_type=std_logic lab=t}
C {lab_pin.sym} 4420 2030 0 0 {name=l223 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 4420 2000 0 0 {name=l224 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 2000 0 0 {name=MPRn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 2030 0 0 {name=l225 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 4580 2000 0 0 {name=l226 sig_type=std_logic lab=tb}
C {lab_pin.sym} 4620 1970 0 0 {name=l227 sig_type=std_logic lab=rn2}
C {lab_pin.sym} 4620 2000 0 0 {name=l228 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 2000 0 0 {name=MNOn3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 1970 0 0 {name=l229 sig_type=std_logic lab=rn3}
C {lab_pin.sym} 4780 2000 0 0 {name=l230 sig_type=std_logic lab=s}
C {lab_pin.sym} 4820 2030 0 0 {name=l231 sig_type=std_logic lab=outn}
C {lab_pin.sym} 4820 2000 0 0 {name=l232 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 2000 0 0 {name=MPOn3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 2030 0 0 {name=l233 sig_type=std_logic lab=outn}
C {lab_pin.sym} 4980 2000 0 0 {name=l234 sig_type=std_logic lab=sb}
C {lab_pin.sym} 5020 1970 0 0 {name=l235 sig_type=std_logic lab=rn3}
C {lab_pin.sym} 5020 2000 0 0 {name=l236 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 2000 0 0 {name=MNRn3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 1970 0 0 {name=l237 sig_type=std_logic lab=rn3}
C {lab_pin.sym} 5180 2000 0 0 {name=l238 sig_type=std_logic lab=t}
C {lab_pin.sym} 5220 2030 0 0 {name=l239 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 5220 2000 0 0 {name=l240 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 2000 0 0 {name=MPRn3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 2030 0 0 {name=l241 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 5380 2000 0 0 {name=l242 sig_type=std_logic lab=tb}
C {lab_pin.sym} 5420 1970 0 0 {name=l243 sig_type=std_logic lab=rn3}
C {lab_pin.sym} 5420 2000 0 0 {name=l244 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 2000 0 0 {name=MNCn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 1970 0 0 {name=l245 sig_type=std_logic lab=xn}
C {lab_pin.sym} 5580 2000 0 0 {name=l246 sig_type=std_logic lab=s}
C {lab_pin.sym} 5620 2030 0 0 {name=l247 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 5620 2000 0 0 {name=l248 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 2000 0 0 {name=MPCn l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 2030 0 0 {name=l249 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 5780 2000 0 0 {name=l250 sig_type=std_logic lab=sb}
C {lab_pin.sym} 5820 1970 0 0 {name=l251 sig_type=std_logic lab=xn}
C {lab_pin.sym} 5820 2000 0 0 {name=l252 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 2000 0 0 {name=MNBn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 1970 0 0 {name=l253 sig_type=std_logic lab=xn}
C {lab_pin.sym} 5980 2000 0 0 {name=l254 sig_type=std_logic lab=t}
C {lab_pin.sym} 6020 2030 0 0 {name=l255 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 6020 2000 0 0 {name=l256 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6200 2000 0 0 {name=MPBn l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6220 2030 0 0 {name=l257 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 6180 2000 0 0 {name=l258 sig_type=std_logic lab=tb}
C {lab_pin.sym} 6220 1970 0 0 {name=l259 sig_type=std_logic lab=xn}
C {lab_pin.sym} 6220 2000 0 0 {name=l260 sig_type=std_logic lab=vdd}
T {wire loads} 0 2280 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 2400 0 0 {name=CP1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=l261 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 2430 0 0 {name=l262 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 2400 0 0 {name=CP2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 120 2370 0 0 {name=l263 sig_type=std_logic lab=outn}
C {lab_pin.sym} 120 2430 0 0 {name=l264 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 2400 0 0 {name=CP3 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 240 2370 0 0 {name=l265 sig_type=std_logic lab=sump}
C {lab_pin.sym} 240 2430 0 0 {name=l266 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 2400 0 0 {name=CP4 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 360 2370 0 0 {name=l267 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 360 2430 0 0 {name=l268 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 2400 0 0 {name=CP5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 480 2370 0 0 {name=l269 sig_type=std_logic lab=s}
C {lab_pin.sym} 480 2430 0 0 {name=l270 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 2400 0 0 {name=CP6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 2370 0 0 {name=l271 sig_type=std_logic lab=sb}
C {lab_pin.sym} 600 2430 0 0 {name=l272 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 2400 0 0 {name=CP7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 720 2370 0 0 {name=l273 sig_type=std_logic lab=t}
C {lab_pin.sym} 720 2430 0 0 {name=l274 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 2400 0 0 {name=CP8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 840 2370 0 0 {name=l275 sig_type=std_logic lab=tb}
C {lab_pin.sym} 840 2430 0 0 {name=l276 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 2400 0 0 {name=CP9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 960 2370 0 0 {name=l277 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 960 2430 0 0 {name=l278 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 2400 0 0 {name=CP10 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1080 2370 0 0 {name=l279 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1080 2430 0 0 {name=l280 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2400 0 0 {name=CP11 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1200 2370 0 0 {name=l281 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1200 2430 0 0 {name=l282 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1320 2400 0 0 {name=CP12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1320 2370 0 0 {name=l283 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 1320 2430 0 0 {name=l284 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 2400 0 0 {name=CP13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1440 2370 0 0 {name=l285 sig_type=std_logic lab=rp2}
C {lab_pin.sym} 1440 2430 0 0 {name=l286 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 2400 0 0 {name=CP14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1560 2370 0 0 {name=l287 sig_type=std_logic lab=rp3}
C {lab_pin.sym} 1560 2430 0 0 {name=l288 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 2400 0 0 {name=CP15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1680 2370 0 0 {name=l289 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 1680 2430 0 0 {name=l290 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 2400 0 0 {name=CP16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 2370 0 0 {name=l291 sig_type=std_logic lab=rn2}
C {lab_pin.sym} 1800 2430 0 0 {name=l292 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1920 2400 0 0 {name=CP17 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1920 2370 0 0 {name=l293 sig_type=std_logic lab=rn3}
C {lab_pin.sym} 1920 2430 0 0 {name=l294 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 1600 0 0 {name=CRp4 model=cap_cmim w=3.1e-6 l=3.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1570 0 0 {name=l400 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1600 1630 0 0 {name=l401 sig_type=std_logic lab=rp4}
C {sg13g2_pr/cap_cmim.sym} 1800 1600 0 0 {name=CRp5 model=cap_cmim w=3.1e-6 l=3.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1570 0 0 {name=l402 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1800 1630 0 0 {name=l403 sig_type=std_logic lab=rp5}
C {sg13g2_pr/cap_cmim.sym} 2000 1600 0 0 {name=CRn4 model=cap_cmim w=3.1e-6 l=3.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1570 0 0 {name=l404 sig_type=std_logic lab=xn}
C {lab_pin.sym} 2000 1630 0 0 {name=l405 sig_type=std_logic lab=rn4}
C {sg13g2_pr/cap_cmim.sym} 2200 1600 0 0 {name=CRn5 model=cap_cmim w=3.1e-6 l=3.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 1570 0 0 {name=l406 sig_type=std_logic lab=xn}
C {lab_pin.sym} 2200 1630 0 0 {name=l407 sig_type=std_logic lab=rn5}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 2000 0 0 {name=MNOp4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6420 1970 0 0 {name=l408 sig_type=std_logic lab=rp4}
C {lab_pin.sym} 6380 2000 0 0 {name=l409 sig_type=std_logic lab=s}
C {lab_pin.sym} 6420 2030 0 0 {name=l410 sig_type=std_logic lab=outp}
C {lab_pin.sym} 6420 2000 0 0 {name=l411 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6600 2000 0 0 {name=MPOp4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6620 1970 0 0 {name=l412 sig_type=std_logic lab=outp}
C {lab_pin.sym} 6580 2000 0 0 {name=l413 sig_type=std_logic lab=sb}
C {lab_pin.sym} 6620 2030 0 0 {name=l414 sig_type=std_logic lab=rp4}
C {lab_pin.sym} 6620 2000 0 0 {name=l415 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6800 2000 0 0 {name=MNRp4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6820 1970 0 0 {name=l416 sig_type=std_logic lab=rp4}
C {lab_pin.sym} 6780 2000 0 0 {name=l417 sig_type=std_logic lab=t}
C {lab_pin.sym} 6820 2030 0 0 {name=l418 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 6820 2000 0 0 {name=l419 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 2000 0 0 {name=MPRp4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 1970 0 0 {name=l420 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 6980 2000 0 0 {name=l421 sig_type=std_logic lab=tb}
C {lab_pin.sym} 7020 2030 0 0 {name=l422 sig_type=std_logic lab=rp4}
C {lab_pin.sym} 7020 2000 0 0 {name=l423 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 2000 0 0 {name=MNOp5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 1970 0 0 {name=l424 sig_type=std_logic lab=rp5}
C {lab_pin.sym} 7180 2000 0 0 {name=l425 sig_type=std_logic lab=s}
C {lab_pin.sym} 7220 2030 0 0 {name=l426 sig_type=std_logic lab=outp}
C {lab_pin.sym} 7220 2000 0 0 {name=l427 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 7400 2000 0 0 {name=MPOp5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7420 1970 0 0 {name=l428 sig_type=std_logic lab=outp}
C {lab_pin.sym} 7380 2000 0 0 {name=l429 sig_type=std_logic lab=sb}
C {lab_pin.sym} 7420 2030 0 0 {name=l430 sig_type=std_logic lab=rp5}
C {lab_pin.sym} 7420 2000 0 0 {name=l431 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 2000 0 0 {name=MNRp5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7620 1970 0 0 {name=l432 sig_type=std_logic lab=rp5}
C {lab_pin.sym} 7580 2000 0 0 {name=l433 sig_type=std_logic lab=t}
C {lab_pin.sym} 7620 2030 0 0 {name=l434 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 7620 2000 0 0 {name=l435 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 7800 2000 0 0 {name=MPRp5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7820 1970 0 0 {name=l436 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 7780 2000 0 0 {name=l437 sig_type=std_logic lab=tb}
C {lab_pin.sym} 7820 2030 0 0 {name=l438 sig_type=std_logic lab=rp5}
C {lab_pin.sym} 7820 2000 0 0 {name=l439 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 8000 2000 0 0 {name=MNOn4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8020 1970 0 0 {name=l440 sig_type=std_logic lab=rn4}
C {lab_pin.sym} 7980 2000 0 0 {name=l441 sig_type=std_logic lab=s}
C {lab_pin.sym} 8020 2030 0 0 {name=l442 sig_type=std_logic lab=outn}
C {lab_pin.sym} 8020 2000 0 0 {name=l443 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 8200 2000 0 0 {name=MPOn4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8220 1970 0 0 {name=l444 sig_type=std_logic lab=outn}
C {lab_pin.sym} 8180 2000 0 0 {name=l445 sig_type=std_logic lab=sb}
C {lab_pin.sym} 8220 2030 0 0 {name=l446 sig_type=std_logic lab=rn4}
C {lab_pin.sym} 8220 2000 0 0 {name=l447 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 2000 0 0 {name=MNRn4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 1970 0 0 {name=l448 sig_type=std_logic lab=rn4}
C {lab_pin.sym} 8380 2000 0 0 {name=l449 sig_type=std_logic lab=t}
C {lab_pin.sym} 8420 2030 0 0 {name=l450 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 8420 2000 0 0 {name=l451 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 8600 2000 0 0 {name=MPRn4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8620 1970 0 0 {name=l452 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 8580 2000 0 0 {name=l453 sig_type=std_logic lab=tb}
C {lab_pin.sym} 8620 2030 0 0 {name=l454 sig_type=std_logic lab=rn4}
C {lab_pin.sym} 8620 2000 0 0 {name=l455 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 8800 2000 0 0 {name=MNOn5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8820 1970 0 0 {name=l456 sig_type=std_logic lab=rn5}
C {lab_pin.sym} 8780 2000 0 0 {name=l457 sig_type=std_logic lab=s}
C {lab_pin.sym} 8820 2030 0 0 {name=l458 sig_type=std_logic lab=outn}
C {lab_pin.sym} 8820 2000 0 0 {name=l459 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 9000 2000 0 0 {name=MPOn5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9020 1970 0 0 {name=l460 sig_type=std_logic lab=outn}
C {lab_pin.sym} 8980 2000 0 0 {name=l461 sig_type=std_logic lab=sb}
C {lab_pin.sym} 9020 2030 0 0 {name=l462 sig_type=std_logic lab=rn5}
C {lab_pin.sym} 9020 2000 0 0 {name=l463 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 9200 2000 0 0 {name=MNRn5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9220 1970 0 0 {name=l464 sig_type=std_logic lab=rn5}
C {lab_pin.sym} 9180 2000 0 0 {name=l465 sig_type=std_logic lab=t}
C {lab_pin.sym} 9220 2030 0 0 {name=l466 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 9220 2000 0 0 {name=l467 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 9400 2000 0 0 {name=MPRn5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9420 1970 0 0 {name=l468 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 9380 2000 0 0 {name=l469 sig_type=std_logic lab=tb}
C {lab_pin.sym} 9420 2030 0 0 {name=l470 sig_type=std_logic lab=rn5}
C {lab_pin.sym} 9420 2000 0 0 {name=l471 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 2040 2400 0 0 {name=CP18 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2040 2370 0 0 {name=l472 sig_type=std_logic lab=rp4}
C {lab_pin.sym} 2040 2430 0 0 {name=l473 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2160 2400 0 0 {name=CP19 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2160 2370 0 0 {name=l474 sig_type=std_logic lab=rp5}
C {lab_pin.sym} 2160 2430 0 0 {name=l475 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2280 2400 0 0 {name=CP20 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2280 2370 0 0 {name=l476 sig_type=std_logic lab=rn4}
C {lab_pin.sym} 2280 2430 0 0 {name=l477 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 2400 0 0 {name=CP21 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2400 2370 0 0 {name=l478 sig_type=std_logic lab=rn5}
C {lab_pin.sym} 2400 2430 0 0 {name=l479 sig_type=std_logic lab=vss}
