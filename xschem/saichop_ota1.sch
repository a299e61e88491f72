v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -2300 -1000 -2020 -1000 {lab=vdd}
N -2300 -160 -2200 -160 {lab=vss}
N -2240 -380 -2240 -300 {lab=ibias}
N -2240 -380 -2200 -380 {lab=ibias}
N -2240 480 -2240 510 {lab=rp1}
N -2240 480 -2100 480 {lab=rp1}
N -2240 570 -2240 610 {lab=outp}
N -2240 570 -2100 570 {lab=outp}
N -2240 880 -2240 910 {lab=rn1}
N -2240 880 -2100 880 {lab=rn1}
N -2240 970 -2240 1010 {lab=outn}
N -2240 970 -2100 970 {lab=outn}
N -2200 -440 -2200 -380 {lab=ibias}
N -2200 -380 -2200 -330 {lab=ibias}
N -2200 -270 -2200 -160 {lab=vss}
N -2200 -160 -2020 -160 {lab=vss}
N -2100 480 -2100 510 {lab=rp1}
N -2100 480 -2050 480 {lab=rp1}
N -2100 880 -2100 910 {lab=rn1}
N -2100 880 -2050 880 {lab=rn1}
N -2060 -880 -2060 -800 {lab=vbp}
N -2060 -800 -2020 -800 {lab=vbp}
N -2050 480 -2000 480 {lab=rp1}
N -2050 880 -2000 880 {lab=rn1}
N -2020 -1000 -2020 -910 {lab=vdd}
N -2020 -1000 -1840 -1000 {lab=vdd}
N -2020 -850 -2020 -800 {lab=vbp}
N -2020 -800 -2020 -600 {lab=vbp}
N -2020 -600 -2020 -330 {lab=vbp}
N -2020 -600 -1960 -600 {lab=vbp}
N -2020 -270 -2020 -160 {lab=vss}
N -2020 -160 -1840 -160 {lab=vss}
N -2000 360 -2000 390 {lab=xp}
N -2000 360 -1240 360 {lab=xp}
N -2000 450 -2000 480 {lab=rp1}
N -2000 480 -1900 480 {lab=rp1}
N -2000 760 -2000 790 {lab=xn}
N -2000 760 -1240 760 {lab=xn}
N -2000 850 -2000 880 {lab=rn1}
N -2000 880 -1900 880 {lab=rn1}
N -1900 480 -1900 510 {lab=rp1}
N -1900 480 -1760 480 {lab=rp1}
N -1900 570 -1900 610 {lab=vrefp}
N -1900 570 -1760 570 {lab=vrefp}
N -1900 880 -1900 910 {lab=rn1}
N -1900 880 -1760 880 {lab=rn1}
N -1900 970 -1900 1010 {lab=vrefp}
N -1900 970 -1760 970 {lab=vrefp}
N -1880 -880 -1880 -720 {lab=vcp}
N -1880 -720 -1880 -640 {lab=vcp}
N -1880 -640 -1840 -640 {lab=vcp}
N -1840 -1000 -1840 -910 {lab=vdd}
N -1840 -1000 -1660 -1000 {lab=vdd}
N -1840 -850 -1840 -800 {lab=xcp}
N -1840 -800 -1840 -750 {lab=xcp}
N -1840 -690 -1840 -640 {lab=vcp}
N -1840 -640 -1840 -600 {lab=vcp}
N -1840 -600 -1840 -330 {lab=vcp}
N -1840 -600 -1780 -600 {lab=vcp}
N -1840 -270 -1840 -160 {lab=vss}
N -1840 -160 -1660 -160 {lab=vss}
N -1760 480 -1760 510 {lab=rp1}
N -1760 480 -1640 480 {lab=rp1}
N -1760 880 -1760 910 {lab=rn1}
N -1760 880 -1640 880 {lab=rn1}
N -1700 -580 -1700 -500 {lab=vcn}
N -1700 -580 -1660 -580 {lab=vcn}
N -1700 -500 -1700 -300 {lab=vcn}
N -1660 -1000 -1660 -910 {lab=vdd}
N -1660 -1000 -400 -1000 {lab=vdd}
N -1660 -850 -1660 -640 {lab=vcn}
N -1660 -640 -1660 -580 {lab=vcn}
N -1660 -640 -1600 -640 {lab=vcn}
N -1660 -580 -1660 -530 {lab=vcn}
N -1660 -470 -1660 -400 {lab=xcn}
N -1660 -400 -1660 -330 {lab=xcn}
N -1660 -270 -1660 -160 {lab=vss}
N -1660 -160 -400 -160 {lab=vss}
N -1640 480 -1640 510 {lab=rp1}
N -1640 570 -1640 600 {lab=vss}
N -1640 880 -1640 910 {lab=rn1}
N -1640 970 -1640 1000 {lab=vss}
N -1480 480 -1480 510 {lab=rp2}
N -1480 480 -1340 480 {lab=rp2}
N -1480 570 -1480 610 {lab=outp}
N -1480 570 -1340 570 {lab=outp}
N -1480 880 -1480 910 {lab=rn2}
N -1480 880 -1340 880 {lab=rn2}
N -1480 970 -1480 1010 {lab=outn}
N -1480 970 -1340 970 {lab=outn}
N -1340 480 -1340 510 {lab=rp2}
N -1340 480 -1290 480 {lab=rp2}
N -1340 880 -1340 910 {lab=rn2}
N -1340 880 -1290 880 {lab=rn2}
N -1290 480 -1240 480 {lab=rp2}
N -1290 880 -1240 880 {lab=rn2}
N -1240 360 -1240 390 {lab=xp}
N -1240 360 -480 360 {lab=xp}
N -1240 450 -1240 480 {lab=rp2}
N -1240 480 -1140 480 {lab=rp2}
N -1240 760 -1240 790 {lab=xn}
N -1240 760 -480 760 {lab=xn}
N -1240 850 -1240 880 {lab=rn2}
N -1240 880 -1140 880 {lab=rn2}
N -1140 480 -1140 510 {lab=rp2}
N -1140 480 -1000 480 {lab=rp2}
N -1140 570 -1140 610 {lab=vrefp}
N -1140 570 -1000 570 {lab=vrefp}
N -1140 880 -1140 910 {lab=rn2}
N -1140 880 -1000 880 {lab=rn2}
N -1140 970 -1140 1010 {lab=vrefp}
N -1140 970 -1000 970 {lab=vrefp}
N -1000 480 -1000 510 {lab=rp2}
N -1000 480 -880 480 {lab=rp2}
N -1000 880 -1000 910 {lab=rn2}
N -1000 880 -880 880 {lab=rn2}
N -880 480 -880 510 {lab=rp2}
N -880 570 -880 600 {lab=vss}
N -880 880 -880 910 {lab=rn2}
N -880 970 -880 1000 {lab=vss}
N -720 480 -720 510 {lab=rp3}
N -720 480 -580 480 {lab=rp3}
N -720 570 -720 610 {lab=outp}
N -720 570 -580 570 {lab=outp}
N -720 880 -720 910 {lab=rn3}
N -720 880 -580 880 {lab=rn3}
N -720 970 -720 1010 {lab=outn}
N -720 970 -580 970 {lab=outn}
N -580 480 -580 510 {lab=rp3}
N -580 480 -530 480 {lab=rp3}
N -580 880 -580 910 {lab=rn3}
N -580 880 -530 880 {lab=rn3}
N -530 480 -480 480 {lab=rp3}
N -530 880 -480 880 {lab=rn3}
N -520 -600 -400 -600 {lab=outp}
N -480 360 -480 390 {lab=xp}
N -480 360 -100 360 {lab=xp}
N -480 450 -480 480 {lab=rp3}
N -480 480 -380 480 {lab=rp3}
N -480 760 -480 790 {lab=xn}
N -480 760 -100 760 {lab=xn}
N -480 850 -480 880 {lab=rn3}
N -480 880 -380 880 {lab=rn3}
N -400 -1000 -400 -910 {lab=vdd}
N -400 -1000 0 -1000 {lab=vdd}
N -400 -850 -400 -800 {lab=foldp}
N -400 -800 -400 -750 {lab=foldp}
N -400 -800 -300 -800 {lab=foldp}
N -400 -690 -400 -600 {lab=outp}
N -400 -600 -400 -530 {lab=outp}
N -400 -470 -400 -400 {lab=sinkp}
N -400 -400 -400 -330 {lab=sinkp}
N -400 -400 -290 -400 {lab=sinkp}
N -400 -270 -400 -160 {lab=vss}
N -400 -160 -180 -160 {lab=vss}
N -380 480 -380 510 {lab=rp3}
N -380 480 -240 480 {lab=rp3}
N -380 570 -380 610 {lab=vrefn}
N -380 570 -240 570 {lab=vrefn}
N -380 880 -380 910 {lab=rn3}
N -380 880 -240 880 {lab=rn3}
N -380 970 -380 1010 {lab=vrefn}
N -380 970 -240 970 {lab=vrefn}
N -300 -800 -200 -800 {lab=foldp}
N -290 -400 -180 -400 {lab=sinkp}
N -240 480 -240 510 {lab=rp3}
N -240 480 -120 480 {lab=rp3}
N -240 880 -240 910 {lab=rn3}
N -240 880 -120 880 {lab=rn3}
N -200 -800 -200 -730 {lab=foldp}
N -200 -670 -200 -630 {lab=dinp}
N -200 -630 -200 -590 {lab=dinp}
N -200 -530 -200 -460 {lab=tail}
N -200 -460 -100 -460 {lab=tail}
N -180 -400 -180 -330 {lab=sinkp}
N -180 -270 -180 -160 {lab=vss}
N -180 -160 0 -160 {lab=vss}
N -160 -700 -60 -700 {lab=vci}
N -120 480 -120 510 {lab=rp3}
N -120 570 -120 600 {lab=vss}
N -120 880 -120 910 {lab=rn3}
N -120 970 -120 1000 {lab=vss}
N -100 -460 0 -460 {lab=tail}
N -100 360 280 360 {lab=xp}
N -100 760 280 760 {lab=xn}
N -60 -700 -60 -640 {lab=vci}
N -60 -700 0 -700 {lab=vci}
N -60 -640 -60 -530 {lab=vci}
N -60 -640 -40 -640 {lab=vci}
N -60 -530 -40 -530 {lab=vci}
N 0 -1000 0 -910 {lab=vdd}
N 0 -1000 400 -1000 {lab=vdd}
N 0 -850 0 -700 {lab=vci}
N 0 -700 0 -670 {lab=vci}
N 0 -700 60 -700 {lab=vci}
N 0 -610 0 -585 {lab=xci}
N 0 -585 0 -560 {lab=xci}
N 0 -500 0 -460 {lab=tail}
N 0 -460 0 -330 {lab=tail}
N 0 -460 100 -460 {lab=tail}
N 0 -270 0 -160 {lab=vss}
N 0 -160 180 -160 {lab=vss}
N 40 480 40 510 {lab=rp4}
N 40 480 180 480 {lab=rp4}
N 40 570 40 610 {lab=outp}
N 40 570 180 570 {lab=outp}
N 40 880 40 910 {lab=rn4}
N 40 880 180 880 {lab=rn4}
N 40 970 40 1010 {lab=outn}
N 40 970 180 970 {lab=outn}
N 60 -700 110 -700 {lab=vci}
N 100 -460 200 -460 {lab=tail}
N 110 -700 160 -700 {lab=vci}
N 180 -400 180 -330 {lab=sinkn}
N 180 -400 290 -400 {lab=sinkn}
N 180 -270 180 -160 {lab=vss}
N 180 -160 400 -160 {lab=vss}
N 180 480 180 510 {lab=rp4}
N 180 480 230 480 {lab=rp4}
N 180 880 180 910 {lab=rn4}
N 180 880 230 880 {lab=rn4}
N 200 -800 200 -730 {lab=foldn}
N 200 -800 300 -800 {lab=foldn}
N 200 -670 200 -630 {lab=dinn}
N 200 -630 200 -590 {lab=dinn}
N 200 -530 200 -460 {lab=tail}
N 230 480 280 480 {lab=rp4}
N 230 880 280 880 {lab=rn4}
N 280 360 280 390 {lab=xp}
N 280 360 1040 360 {lab=xp}
N 280 450 280 480 {lab=rp4}
N 280 480 380 480 {lab=rp4}
N 280 760 280 790 {lab=xn}
N 280 760 1040 760 {lab=xn}
N 280 850 280 880 {lab=rn4}
N 280 880 380 880 {lab=rn4}
N 290 -400 400 -400 {lab=sinkn}
N 300 -800 400 -800 {lab=foldn}
N 380 480 380 510 {lab=rp4}
N 380 480 520 480 {lab=rp4}
N 380 570 380 610 {lab=vrefn}
N 380 570 520 570 {lab=vrefn}
N 380 880 380 910 {lab=rn4}
N 380 880 520 880 {lab=rn4}
N 380 970 380 1010 {lab=vrefn}
N 380 970 520 970 {lab=vrefn}
N 400 -1000 400 -910 {lab=vdd}
N 400 -1000 900 -1000 {lab=vdd}
N 400 -850 400 -800 {lab=foldn}
N 400 -800 400 -750 {lab=foldn}
N 400 -690 400 -600 {lab=outn}
N 400 -600 400 -530 {lab=outn}
N 400 -600 520 -600 {lab=outn}
N 400 -470 400 -400 {lab=sinkn}
N 400 -400 400 -330 {lab=sinkn}
N 400 -270 400 -160 {lab=vss}
N 400 -160 900 -160 {lab=vss}
N 520 480 520 510 {lab=rp4}
N 520 480 640 480 {lab=rp4}
N 520 880 520 910 {lab=rn4}
N 520 880 640 880 {lab=rn4}
N 640 480 640 510 {lab=rp4}
N 640 570 640 600 {lab=vss}
N 640 880 640 910 {lab=rn4}
N 640 970 640 1000 {lab=vss}
N 800 480 800 510 {lab=rp5}
N 800 480 940 480 {lab=rp5}
N 800 570 800 610 {lab=outp}
N 800 570 940 570 {lab=outp}
N 800 880 800 910 {lab=rn5}
N 800 880 940 880 {lab=rn5}
N 800 970 800 1010 {lab=outn}
N 800 970 940 970 {lab=outn}
N 840 1360 900 1360 {lab=vss}
N 900 -1000 900 -910 {lab=vdd}
N 900 -1000 1200 -1000 {lab=vdd}
N 900 -850 900 -800 {lab=rfold}
N 900 -800 900 -750 {lab=rfold}
N 900 -800 1010 -800 {lab=rfold}
N 900 -690 900 -600 {lab=vbcm}
N 900 -600 900 -530 {lab=vbcm}
N 900 -600 970 -600 {lab=vbcm}
N 900 -470 900 -400 {lab=rsink}
N 900 -400 900 -330 {lab=rsink}
N 900 -270 900 -160 {lab=vss}
N 900 -160 1120 -160 {lab=vss}
N 900 1240 900 1270 {lab=outp}
N 900 1330 900 1360 {lab=vss}
N 900 1360 1040 1360 {lab=vss}
N 940 -300 980 -300 {lab=vbcm}
N 940 480 940 510 {lab=rp5}
N 940 480 990 480 {lab=rp5}
N 940 880 940 910 {lab=rn5}
N 940 880 990 880 {lab=rn5}
N 970 -600 980 -600 {lab=vbcm}
N 980 -600 980 -300 {lab=vbcm}
N 990 480 1040 480 {lab=rp5}
N 990 880 1040 880 {lab=rn5}
N 1010 -800 1120 -800 {lab=rfold}
N 1040 360 1040 390 {lab=xp}
N 1040 360 1800 360 {lab=xp}
N 1040 450 1040 480 {lab=rp5}
N 1040 480 1140 480 {lab=rp5}
N 1040 760 1040 790 {lab=xn}
N 1040 760 1800 760 {lab=xn}
N 1040 850 1040 880 {lab=rn5}
N 1040 880 1140 880 {lab=rn5}
N 1040 1240 1040 1270 {lab=outp}
N 1040 1330 1040 1360 {lab=vss}
N 1040 1360 1180 1360 {lab=vss}
N 1120 -800 1120 -730 {lab=rfold}
N 1120 -670 1120 -630 {lab=rdin}
N 1120 -630 1120 -590 {lab=rdin}
N 1120 -530 1120 -430 {lab=rtail}
N 1120 -430 1120 -330 {lab=rtail}
N 1120 -270 1120 -160 {lab=vss}
N 1120 -160 1200 -160 {lab=vss}
N 1140 480 1140 510 {lab=rp5}
N 1140 480 1280 480 {lab=rp5}
N 1140 570 1140 610 {lab=vrefn}
N 1140 570 1280 570 {lab=vrefn}
N 1140 880 1140 910 {lab=rn5}
N 1140 880 1280 880 {lab=rn5}
N 1140 970 1140 1010 {lab=vrefn}
N 1140 970 1280 970 {lab=vrefn}
N 1180 1240 1180 1270 {lab=outn}
N 1180 1330 1180 1360 {lab=vss}
N 1180 1360 1320 1360 {lab=vss}
N 1280 480 1280 510 {lab=rp5}
N 1280 480 1400 480 {lab=rp5}
N 1280 880 1280 910 {lab=rn5}
N 1280 880 1400 880 {lab=rn5}
N 1320 1240 1320 1270 {lab=outn}
N 1320 1330 1320 1360 {lab=vss}
N 1320 1360 1460 1360 {lab=vss}
N 1400 480 1400 510 {lab=rp5}
N 1400 570 1400 600 {lab=vss}
N 1400 880 1400 910 {lab=rn5}
N 1400 970 1400 1000 {lab=vss}
N 1460 1240 1460 1270 {lab=sump}
N 1460 1330 1460 1360 {lab=vss}
N 1460 1360 1600 1360 {lab=vss}
N 1560 480 1560 510 {lab=xp}
N 1560 480 1700 480 {lab=xp}
N 1560 570 1560 590 {lab=cmc}
N 1560 570 1700 570 {lab=cmc}
N 1560 590 1560 610 {lab=cmc}
N 1560 670 1560 700 {lab=outp}
N 1560 880 1560 910 {lab=xn}
N 1560 880 1700 880 {lab=xn}
N 1560 970 1560 990 {lab=cmc}
N 1560 970 1700 970 {lab=cmc}
N 1560 990 1560 1010 {lab=cmc}
N 1560 1070 1560 1100 {lab=outn}
N 1600 1240 1600 1270 {lab=sumn}
N 1600 1330 1600 1360 {lab=vss}
N 1600 1360 1740 1360 {lab=vss}
N 1700 480 1700 510 {lab=xp}
N 1700 480 1800 480 {lab=xp}
N 1700 880 1700 910 {lab=xn}
N 1700 880 1800 880 {lab=xn}
N 1740 1240 1740 1270 {lab=s}
N 1740 1330 1740 1360 {lab=vss}
N 1740 1360 1880 1360 {lab=vss}
N 1800 360 1800 480 {lab=xp}
N 1800 480 1900 480 {lab=xp}
N 1800 760 1800 880 {lab=xn}
N 1800 880 1900 880 {lab=xn}
N 1880 1240 1880 1270 {lab=sb}
N 1880 1330 1880 1360 {lab=vss}
N 1880 1360 2020 1360 {lab=vss}
N 1900 480 1900 510 {lab=xp}
N 1900 480 2040 480 {lab=xp}
N 1900 570 1900 610 {lab=vbcm}
N 1900 570 2040 570 {lab=vbcm}
N 1900 880 1900 910 {lab=xn}
N 1900 880 2040 880 {lab=xn}
N 1900 970 1900 1010 {lab=vbcm}
N 1900 970 2040 970 {lab=vbcm}
N 2020 1240 2020 1270 {lab=t}
N 2020 1330 2020 1360 {lab=vss}
N 2020 1360 2160 1360 {lab=vss}
N 2040 480 2040 510 {lab=xp}
N 2040 880 2040 910 {lab=xn}
N 2160 1240 2160 1270 {lab=tb}
N 2160 1330 2160 1360 {lab=vss}
N 2160 1360 2300 1360 {lab=vss}
N 2300 1240 2300 1270 {lab=cmc}
N 2300 1330 2300 1360 {lab=vss}
T {saichop OTA1} -2300 -1300 0 0 0.5 0.5 {}
T {folded cascode} -560 -1110 0 0 0.3 0.3 {}
T {MPS1, MPS2: 28 units, 6 above half the pair current; L 2 um for output resistance} -1330 -905 0 0 0.15 0.15 {}
T {MBI1: two folding-source units feed the vci stack} -1330 -875 0 0 0.15 0.15 {}
T {MPC1, MPC2: 70 uA at gm/Id 12; L 0.5 um keeps the folding pole far above unity gain} -1330 -745 0 0 0.15 0.15 {}
T {MIC1, MIC2: L 1 um for a low threshold, so vci stays under vdd at slow and -20 C} -1330 -715 0 0 0.15 0.15 {}
T {MBI3: vci replica, one MIC finger at its density} -1330 -655 0 0 0.15 0.15 {}
T {MI1, MI2: 220 uA a side at typ for settling at slow and -20 C; L 0.5 um for output resistance} -1330 -585 0 0 0.15 0.15 {}
T {MBI4: triode on the tail, sets the pair's Vds so vci follows the summing-node CM} -1330 -555 0 0 0.15 0.15 {}
T {MNC1, MNC2: gm/Id 18, so they stay saturated down to a 0.35 V output} -1330 -515 0 0 0.15 0.15 {}
T {MNS1, MNS2: fixed half of the sink, on the replica level vbcm} -1330 -335 0 0 0.15 0.15 {}
T {MNF1, MNF2: CMFB half of the sink, on cmc} -1330 -310 0 0 0.15 0.15 {}
T {MT: 46 fingers of the ibias unit, 440 uA in the pair and 20 uA from the vci stack} -1330 -285 0 0 0.15 0.15 {}
T {bias from ibias} -2300 -1110 0 0 0.3 0.3 {}
T {MB0: ibias diode, the 10 uA unit in one 2/1 um finger} -2300 -110 0 0 0.15 0.15 {}
T {MB1, MB3: one ibias unit each, 10 uA into the vbp diode and the vcp stack} -2300 -85 0 0 0.15 0.15 {}
T {MB2: PMOS 10 uA unit diode, one finger of the folding source} -2300 -60 0 0 0.15 0.15 {}
T {MB5: one folding-source finger, 10 uA into the vcn stack} -2300 -35 0 0 0.15 0.15 {}
T {MBP3: vcp replica, one MPC finger near its density} -2300 -10 0 0 0.15 0.15 {}
T {MBP4: triode, leaves MPS 15 to 45 mV over Vdsat at the +-0.3 V edges at every corner} -2300 15 0 0 0.15 0.15 {}
T {MBN3: vcn replica, one MNC finger near its density} -2300 40 0 0 0.15 0.15 {}
T {MBN4: triode, sets the sink Vds; W balances the sink and MNC margins at 110 C} -2300 65 0 0 0.15 0.15 {}
T {CMFB bias replica} 760 -1110 0 0 0.3 0.3 {}
T {MR1 to MR7: half circuit at 1/28, sets vbcm, the sink gate level} 760 -110 0 0 0.15 0.15 {}
T {at which the output CM equals the CMFB reference} 760 -85 0 0 0.15 0.15 {}
T {MR1, MR4, MR5, MR7, MR2: MPS1, MPC1, MNC1, MIC1 and MI1 at 1/28} 760 -60 0 0 0.15 0.15 {}
T {MR6: both sink halves at 1/28} 760 -35 0 0 0.15 0.15 {}
T {MR3: 8% over the pair current at 1/28, as in the first cut} 760 -10 0 0 0.15 0.15 {}
T {switched-capacitor CMFB} -2300 230 0 0 0.3 0.3 {}
T {CS1, CS2: 300 fF sense caps, a light output load at 4 times the reference units of a side} -2300 1170 0 0 0.15 0.15 {}
T {CRp1 to CRn5: 15 fF units, two on vrefp and three on vrefn average to 0.54 V, 75 fF a side} -2300 1195 0 0 0.15 0.15 {}
T {switches: minimum size, each charges one 15 fF unit} -2300 1220 0 0 0.15 0.15 {}
T {wire loads} 840 1150 0 0 0.3 0.3 {}
T {CP1 to CP21: estimated wire loads of the schematic, replaced by extraction once OTA1 is drawn} 840 1190 0 0 0.15 0.15 {}
C {iopin.sym} -2300 -1200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -2100 -1200 0 0 {name=p2 lab=vss}
C {ipin.sym} -1900 -1200 0 0 {name=p3 lab=sump}
C {ipin.sym} -1700 -1200 0 0 {name=p4 lab=sumn}
C {opin.sym} -1500 -1200 0 0 {name=p5 lab=outp}
C {opin.sym} -1300 -1200 0 0 {name=p6 lab=outn}
C {ipin.sym} -1100 -1200 0 0 {name=p7 lab=ibias}
C {ipin.sym} -900 -1200 0 0 {name=p8 lab=vrefp}
C {ipin.sym} -700 -1200 0 0 {name=p9 lab=vrefn}
C {ipin.sym} -500 -1200 0 0 {name=p10 lab=s}
C {ipin.sym} -300 -1200 0 0 {name=p11 lab=sb}
C {ipin.sym} -100 -1200 0 0 {name=p12 lab=t}
C {ipin.sym} 100 -1200 0 0 {name=p13 lab=tb}
C {lab_pin.sym} -440 -880 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -400 -880 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -440 -720 0 0 {name=l3 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -400 -720 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -440 -500 0 0 {name=l5 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -400 -500 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -440 -300 0 0 {name=l7 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} -400 -300 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 -300 0 1 {name=l9 sig_type=std_logic lab=cmc}
C {lab_pin.sym} -180 -300 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 -700 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -240 -560 0 0 {name=l12 sig_type=std_logic lab=sump}
C {lab_pin.sym} -200 -560 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_wire.sym} -300 -800 0 0 {name=l14 sig_type=std_logic lab=foldp}
C {lab_pin.sym} -520 -600 0 0 {name=l15 sig_type=std_logic lab=outp}
C {lab_wire.sym} -290 -400 0 0 {name=l16 sig_type=std_logic lab=sinkp}
C {lab_wire.sym} -200 -630 0 0 {name=l17 sig_type=std_logic lab=dinp}
C {lab_pin.sym} 440 -880 0 1 {name=l18 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 400 -880 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 -720 0 1 {name=l20 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 400 -720 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 -500 0 1 {name=l22 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 400 -500 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 -300 0 1 {name=l24 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 400 -300 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 -300 0 0 {name=l26 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 180 -300 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 -700 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 -560 0 1 {name=l29 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 200 -560 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_wire.sym} 300 -800 0 0 {name=l31 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 520 -600 0 1 {name=l32 sig_type=std_logic lab=outn}
C {lab_wire.sym} 290 -400 0 0 {name=l33 sig_type=std_logic lab=sinkn}
C {lab_wire.sym} 200 -630 0 0 {name=l34 sig_type=std_logic lab=dinn}
C {lab_wire.sym} -100 -460 0 0 {name=l35 sig_type=std_logic lab=tail}
C {lab_wire.sym} 110 -700 0 0 {name=l36 sig_type=std_logic lab=vci}
C {lab_pin.sym} -40 -880 0 0 {name=l37 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 0 -880 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -640 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 -530 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_wire.sym} 0 -585 0 0 {name=l41 sig_type=std_logic lab=xci}
C {lab_pin.sym} -40 -300 0 0 {name=l42 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 -300 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2200 -300 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2200 -440 0 0 {name=l45 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -2020 -880 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -2060 -300 0 0 {name=l47 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -2020 -300 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1960 -600 0 1 {name=l49 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -1840 -880 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1840 -720 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1880 -300 0 0 {name=l52 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -1840 -300 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_wire.sym} -1840 -800 0 0 {name=l54 sig_type=std_logic lab=xcp}
C {lab_pin.sym} -1780 -600 0 1 {name=l55 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -1700 -880 0 0 {name=l56 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -1660 -880 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1660 -500 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1660 -300 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1600 -640 0 1 {name=l60 sig_type=std_logic lab=vcn}
C {lab_wire.sym} -1660 -400 0 0 {name=l61 sig_type=std_logic lab=xcn}
C {lab_pin.sym} 860 -880 0 0 {name=l62 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 900 -880 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 -720 0 0 {name=l64 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 900 -720 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 -500 0 0 {name=l66 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 900 -500 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 -300 0 0 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 -700 0 0 {name=l69 sig_type=std_logic lab=vci}
C {lab_pin.sym} 1120 -700 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 -560 0 0 {name=l71 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1120 -560 0 1 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 -300 0 0 {name=l73 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1120 -300 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1010 -800 0 0 {name=l75 sig_type=std_logic lab=rfold}
C {lab_wire.sym} 970 -600 0 0 {name=l76 sig_type=std_logic lab=vbcm}
C {lab_wire.sym} 900 -400 0 0 {name=l77 sig_type=std_logic lab=rsink}
C {lab_wire.sym} 1120 -630 0 0 {name=l78 sig_type=std_logic lab=rdin}
C {lab_wire.sym} 1120 -430 0 0 {name=l79 sig_type=std_logic lab=rtail}
C {lab_pin.sym} -2300 -1000 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -2300 -160 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2280 540 0 0 {name=l82 sig_type=std_logic lab=s}
C {lab_pin.sym} -2060 540 0 1 {name=l83 sig_type=std_logic lab=sb}
C {lab_pin.sym} -2240 540 0 1 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2100 540 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1940 540 0 0 {name=l86 sig_type=std_logic lab=t}
C {lab_pin.sym} -1720 540 0 1 {name=l87 sig_type=std_logic lab=tb}
C {lab_pin.sym} -1900 540 0 1 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1760 540 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -2050 480 0 0 {name=l90 sig_type=std_logic lab=rp1}
C {lab_pin.sym} -2240 610 0 0 {name=l91 sig_type=std_logic lab=outp}
C {lab_pin.sym} -1900 610 0 0 {name=l92 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} -1640 600 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1520 540 0 0 {name=l94 sig_type=std_logic lab=s}
C {lab_pin.sym} -1300 540 0 1 {name=l95 sig_type=std_logic lab=sb}
C {lab_pin.sym} -1480 540 0 1 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1340 540 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1180 540 0 0 {name=l98 sig_type=std_logic lab=t}
C {lab_pin.sym} -960 540 0 1 {name=l99 sig_type=std_logic lab=tb}
C {lab_pin.sym} -1140 540 0 1 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1000 540 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -1290 480 0 0 {name=l102 sig_type=std_logic lab=rp2}
C {lab_pin.sym} -1480 610 0 0 {name=l103 sig_type=std_logic lab=outp}
C {lab_pin.sym} -1140 610 0 0 {name=l104 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} -880 600 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} -760 540 0 0 {name=l106 sig_type=std_logic lab=s}
C {lab_pin.sym} -540 540 0 1 {name=l107 sig_type=std_logic lab=sb}
C {lab_pin.sym} -720 540 0 1 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 540 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 540 0 0 {name=l110 sig_type=std_logic lab=t}
C {lab_pin.sym} -200 540 0 1 {name=l111 sig_type=std_logic lab=tb}
C {lab_pin.sym} -380 540 0 1 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} -240 540 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -530 480 0 0 {name=l114 sig_type=std_logic lab=rp3}
C {lab_pin.sym} -720 610 0 0 {name=l115 sig_type=std_logic lab=outp}
C {lab_pin.sym} -380 610 0 0 {name=l116 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} -120 600 0 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 540 0 0 {name=l118 sig_type=std_logic lab=s}
C {lab_pin.sym} 220 540 0 1 {name=l119 sig_type=std_logic lab=sb}
C {lab_pin.sym} 40 540 0 1 {name=l120 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 540 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 540 0 0 {name=l122 sig_type=std_logic lab=t}
C {lab_pin.sym} 560 540 0 1 {name=l123 sig_type=std_logic lab=tb}
C {lab_pin.sym} 380 540 0 1 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 540 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 230 480 0 0 {name=l126 sig_type=std_logic lab=rp4}
C {lab_pin.sym} 40 610 0 0 {name=l127 sig_type=std_logic lab=outp}
C {lab_pin.sym} 380 610 0 0 {name=l128 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 640 600 0 0 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 540 0 0 {name=l130 sig_type=std_logic lab=s}
C {lab_pin.sym} 980 540 0 1 {name=l131 sig_type=std_logic lab=sb}
C {lab_pin.sym} 800 540 0 1 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 540 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 540 0 0 {name=l134 sig_type=std_logic lab=t}
C {lab_pin.sym} 1320 540 0 1 {name=l135 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1140 540 0 1 {name=l136 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 540 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 990 480 0 0 {name=l138 sig_type=std_logic lab=rp5}
C {lab_pin.sym} 800 610 0 0 {name=l139 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1140 610 0 0 {name=l140 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1400 600 0 0 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 540 0 0 {name=l142 sig_type=std_logic lab=s}
C {lab_pin.sym} 1740 540 0 1 {name=l143 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1560 540 0 1 {name=l144 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 540 0 0 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 540 0 0 {name=l146 sig_type=std_logic lab=t}
C {lab_pin.sym} 2080 540 0 1 {name=l147 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1900 540 0 1 {name=l148 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 540 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -100 360 0 0 {name=l150 sig_type=std_logic lab=xp}
C {lab_wire.sym} 1560 590 3 0 {name=l151 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1560 700 0 0 {name=l152 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1900 610 0 0 {name=l153 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} -2280 940 0 0 {name=l154 sig_type=std_logic lab=s}
C {lab_pin.sym} -2060 940 0 1 {name=l155 sig_type=std_logic lab=sb}
C {lab_pin.sym} -2240 940 0 1 {name=l156 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2100 940 0 0 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1940 940 0 0 {name=l158 sig_type=std_logic lab=t}
C {lab_pin.sym} -1720 940 0 1 {name=l159 sig_type=std_logic lab=tb}
C {lab_pin.sym} -1900 940 0 1 {name=l160 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1760 940 0 0 {name=l161 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -2050 880 0 0 {name=l162 sig_type=std_logic lab=rn1}
C {lab_pin.sym} -2240 1010 0 0 {name=l163 sig_type=std_logic lab=outn}
C {lab_pin.sym} -1900 1010 0 0 {name=l164 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} -1640 1000 0 0 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1520 940 0 0 {name=l166 sig_type=std_logic lab=s}
C {lab_pin.sym} -1300 940 0 1 {name=l167 sig_type=std_logic lab=sb}
C {lab_pin.sym} -1480 940 0 1 {name=l168 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1340 940 0 0 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1180 940 0 0 {name=l170 sig_type=std_logic lab=t}
C {lab_pin.sym} -960 940 0 1 {name=l171 sig_type=std_logic lab=tb}
C {lab_pin.sym} -1140 940 0 1 {name=l172 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1000 940 0 0 {name=l173 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -1290 880 0 0 {name=l174 sig_type=std_logic lab=rn2}
C {lab_pin.sym} -1480 1010 0 0 {name=l175 sig_type=std_logic lab=outn}
C {lab_pin.sym} -1140 1010 0 0 {name=l176 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} -880 1000 0 0 {name=l177 sig_type=std_logic lab=vss}
C {lab_pin.sym} -760 940 0 0 {name=l178 sig_type=std_logic lab=s}
C {lab_pin.sym} -540 940 0 1 {name=l179 sig_type=std_logic lab=sb}
C {lab_pin.sym} -720 940 0 1 {name=l180 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 940 0 0 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 940 0 0 {name=l182 sig_type=std_logic lab=t}
C {lab_pin.sym} -200 940 0 1 {name=l183 sig_type=std_logic lab=tb}
C {lab_pin.sym} -380 940 0 1 {name=l184 sig_type=std_logic lab=vss}
C {lab_pin.sym} -240 940 0 0 {name=l185 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -530 880 0 0 {name=l186 sig_type=std_logic lab=rn3}
C {lab_pin.sym} -720 1010 0 0 {name=l187 sig_type=std_logic lab=outn}
C {lab_pin.sym} -380 1010 0 0 {name=l188 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} -120 1000 0 0 {name=l189 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 940 0 0 {name=l190 sig_type=std_logic lab=s}
C {lab_pin.sym} 220 940 0 1 {name=l191 sig_type=std_logic lab=sb}
C {lab_pin.sym} 40 940 0 1 {name=l192 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 940 0 0 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 940 0 0 {name=l194 sig_type=std_logic lab=t}
C {lab_pin.sym} 560 940 0 1 {name=l195 sig_type=std_logic lab=tb}
C {lab_pin.sym} 380 940 0 1 {name=l196 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 940 0 0 {name=l197 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 230 880 0 0 {name=l198 sig_type=std_logic lab=rn4}
C {lab_pin.sym} 40 1010 0 0 {name=l199 sig_type=std_logic lab=outn}
C {lab_pin.sym} 380 1010 0 0 {name=l200 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 640 1000 0 0 {name=l201 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 940 0 0 {name=l202 sig_type=std_logic lab=s}
C {lab_pin.sym} 980 940 0 1 {name=l203 sig_type=std_logic lab=sb}
C {lab_pin.sym} 800 940 0 1 {name=l204 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 940 0 0 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 940 0 0 {name=l206 sig_type=std_logic lab=t}
C {lab_pin.sym} 1320 940 0 1 {name=l207 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1140 940 0 1 {name=l208 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 940 0 0 {name=l209 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 990 880 0 0 {name=l210 sig_type=std_logic lab=rn5}
C {lab_pin.sym} 800 1010 0 0 {name=l211 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1140 1010 0 0 {name=l212 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1400 1000 0 0 {name=l213 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 940 0 0 {name=l214 sig_type=std_logic lab=s}
C {lab_pin.sym} 1740 940 0 1 {name=l215 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1560 940 0 1 {name=l216 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 940 0 0 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 940 0 0 {name=l218 sig_type=std_logic lab=t}
C {lab_pin.sym} 2080 940 0 1 {name=l219 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1900 940 0 1 {name=l220 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 940 0 0 {name=l221 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -100 760 0 0 {name=l222 sig_type=std_logic lab=xn}
C {lab_wire.sym} 1560 990 3 0 {name=l223 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1560 1100 0 0 {name=l224 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1900 1010 0 0 {name=l225 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 900 1240 0 0 {name=l226 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1040 1240 0 0 {name=l227 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1180 1240 0 0 {name=l228 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1320 1240 0 0 {name=l229 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1460 1240 0 0 {name=l230 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1600 1240 0 0 {name=l231 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1740 1240 0 0 {name=l232 sig_type=std_logic lab=s}
C {lab_pin.sym} 1880 1240 0 0 {name=l233 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2020 1240 0 0 {name=l234 sig_type=std_logic lab=t}
C {lab_pin.sym} 2160 1240 0 0 {name=l235 sig_type=std_logic lab=tb}
C {lab_pin.sym} 2300 1240 0 0 {name=l236 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 840 1360 0 0 {name=l237 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -560 0 0 {name=MI1 l=0.5u w=80u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -560 0 1 {name=MI2 l=0.5u w=80u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -700 0 1 {name=MIC1 l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -700 0 0 {name=MIC2 l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -300 0 0 {name=MT l=1u w=92u ng=46 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -880 0 0 {name=MPS1 l=2u w=448u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -880 0 1 {name=MPS2 l=2u w=448u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -720 0 0 {name=MPC1 l=0.5u w=50u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -720 0 1 {name=MPC2 l=0.5u w=50u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 -500 0 0 {name=MNC1 l=1u w=76u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -500 0 1 {name=MNC2 l=1u w=76u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 -300 0 0 {name=MNS1 l=2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -300 0 1 {name=MNS2 l=2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -300 0 1 {name=MNF1 l=2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -300 0 0 {name=MNF2 l=2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -2220 -300 0 0 {name=MB0 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -2040 -300 0 0 {name=MB1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -2040 -880 0 0 {name=MB2 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1860 -300 0 0 {name=MB3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1680 -880 0 0 {name=MB5 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1860 -720 0 0 {name=MBP3 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1860 -880 0 0 {name=MBP4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1680 -500 0 0 {name=MBN3 l=1u w=9.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1680 -300 0 0 {name=MBN4 l=4u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -880 0 0 {name=MBI1 l=2u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -640 0 0 {name=MBI3 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -530 0 0 {name=MBI4 l=1u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -880 0 0 {name=MR1 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -700 0 0 {name=MR7 l=1u w=2.86u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -560 0 0 {name=MR2 l=0.5u w=2.86u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -300 0 0 {name=MR3 l=1u w=1.70u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -720 0 0 {name=MR4 l=0.5u w=1.79u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -500 0 0 {name=MR5 l=1u w=2.71u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -300 0 1 {name=MR6 l=2u w=2.29u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1560 640 0 0 {name=CS1 model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1560 1040 0 0 {name=CS2 model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -2000 420 0 0 {name=CRp1 model=cap_cmim w=3.1e-6 l=3.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1240 420 0 0 {name=CRp2 model=cap_cmim w=3.1e-6 l=3.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -480 420 0 0 {name=CRp3 model=cap_cmim w=3.1e-6 l=3.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -2000 820 0 0 {name=CRn1 model=cap_cmim w=3.1e-6 l=3.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1240 820 0 0 {name=CRn2 model=cap_cmim w=3.1e-6 l=3.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -480 820 0 0 {name=CRn3 model=cap_cmim w=3.1e-6 l=3.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -2260 540 0 0 {name=MNOp1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -2080 540 0 1 {name=MPOp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1920 540 0 0 {name=MNRp1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1740 540 0 1 {name=MPRp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1500 540 0 0 {name=MNOp2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1320 540 0 1 {name=MPOp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1160 540 0 0 {name=MNRp2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -980 540 0 1 {name=MPRp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 540 0 0 {name=MNOp3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 540 0 1 {name=MPOp3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 540 0 0 {name=MNRp3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 540 0 1 {name=MPRp3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 540 0 0 {name=MNCp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 540 0 1 {name=MPCp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 540 0 0 {name=MNBp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 540 0 1 {name=MPBp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -2260 940 0 0 {name=MNOn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -2080 940 0 1 {name=MPOn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1920 940 0 0 {name=MNRn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1740 940 0 1 {name=MPRn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1500 940 0 0 {name=MNOn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1320 940 0 1 {name=MPOn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1160 940 0 0 {name=MNRn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -980 940 0 1 {name=MPRn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 940 0 0 {name=MNOn3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 940 0 1 {name=MPOn3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 940 0 0 {name=MNRn3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 940 0 1 {name=MPRn3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 940 0 0 {name=MNCn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 940 0 1 {name=MPCn l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 940 0 0 {name=MNBn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 940 0 1 {name=MPBn l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 900 1300 0 0 {name=CP1 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1180 1300 0 0 {name=CP2 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1460 1300 0 0 {name=CP3 model=cparasitic C=15f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1600 1300 0 0 {name=CP4 model=cparasitic C=15f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1740 1300 0 0 {name=CP5 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1880 1300 0 0 {name=CP6 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2020 1300 0 0 {name=CP7 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2160 1300 0 0 {name=CP8 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2300 1300 0 0 {name=CP9 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1040 1300 0 0 {name=CP10 model=cparasitic C=15f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1320 1300 0 0 {name=CP11 model=cparasitic C=15f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -1640 540 0 0 {name=CP12 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -880 540 0 0 {name=CP13 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -120 540 0 0 {name=CP14 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -1640 940 0 0 {name=CP15 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -880 940 0 0 {name=CP16 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -120 940 0 0 {name=CP17 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 280 420 0 0 {name=CRp4 model=cap_cmim w=3.1e-6 l=3.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1040 420 0 0 {name=CRp5 model=cap_cmim w=3.1e-6 l=3.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 280 820 0 0 {name=CRn4 model=cap_cmim w=3.1e-6 l=3.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1040 820 0 0 {name=CRn5 model=cap_cmim w=3.1e-6 l=3.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 540 0 0 {name=MNOp4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 540 2 0 {name=MPOp4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 540 0 0 {name=MNRp4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 540 2 0 {name=MPRp4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 540 0 0 {name=MNOp5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 540 2 0 {name=MPOp5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 540 0 0 {name=MNRp5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 540 2 0 {name=MPRp5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 940 0 0 {name=MNOn4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 940 2 0 {name=MPOn4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 940 0 0 {name=MNRn4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 940 2 0 {name=MPRn4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 940 0 0 {name=MNOn5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 940 2 0 {name=MPOn5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 940 0 0 {name=MNRn5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 940 2 0 {name=MPRn5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 640 540 0 0 {name=CP18 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1400 540 0 0 {name=CP19 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 640 940 0 0 {name=CP20 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1400 940 0 0 {name=CP21 model=cparasitic C=2f spiceprefix=X}
