v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {saichop bias} 0 -160 0 0 0.5 0.5 {}
C {iopin.sym} 0 -80 0 0 {name=p1 lab=vdd}
C {iopin.sym} 80 -80 0 0 {name=p2 lab=vss}
C {iopin.sym} 160 -80 0 0 {name=p3 lab=vrefp}
C {iopin.sym} 240 -80 0 0 {name=p4 lab=vrefn}
C {opin.sym} 320 -80 0 0 {name=p5 lab=vcm}
C {opin.sym} 400 -80 0 0 {name=p6 lab=ib1}
C {opin.sym} 480 -80 0 0 {name=p7 lab=ib2}
T {constant-gm core} 0 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=vn}
C {lab_pin.sym} -20 60 0 0 {name=l2 sig_type=std_logic lab=vn}
C {lab_pin.sym} 20 90 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 60 0 0 {name=l4 sig_type=std_logic lab=vss}
T {unit NMOS, L 2 um for output resistance and matching} 40 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 60 0 0 {name=M2 l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 30 0 0 {name=l5 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 340 60 0 0 {name=l6 sig_type=std_logic lab=vn}
C {lab_pin.sym} 380 90 0 0 {name=l7 sig_type=std_logic lab=ns}
C {lab_pin.sym} 380 60 0 0 {name=l8 sig_type=std_logic lab=vss}
T {K = 4 against M1, sets the gm of the loop} 400 100 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 720 60 0 0 {name=R1 w=1e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 30 0 0 {name=l9 sig_type=std_logic lab=ns}
C {lab_pin.sym} 720 90 0 0 {name=l10 sig_type=std_logic lab=vss}
T {rppd 46 um: 10 uA at typ with K = 4} 760 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 60 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 90 0 0 {name=l11 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1060 60 0 0 {name=l12 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 1100 30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 60 0 0 {name=l14 sig_type=std_logic lab=vdd}
T {PMOS mirror, same size as M4, L 2 um} 1120 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 60 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 90 0 0 {name=l15 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 1420 60 0 0 {name=l16 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 1460 30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 60 0 0 {name=l18 sig_type=std_logic lab=vdd}
T {PMOS diode, 10 uA at Vsg near 0.7 V} 1480 100 0 0 0.15 0.15 {}
T {output mirrors} 0 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 280 0 0 {name=M5 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 0 {name=l19 sig_type=std_logic lab=ib1}
C {lab_pin.sym} -20 280 0 0 {name=l20 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 20 250 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 280 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {1:1 with M4, sources 10 uA into the OTA1 diode} 40 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 280 0 0 {name=M6 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 310 0 0 {name=l23 sig_type=std_logic lab=ib2}
C {lab_pin.sym} 340 280 0 0 {name=l24 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 380 250 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 280 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {1:1 with M4, sources 10 uA into the OTA2 diode} 400 320 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 720 280 0 0 {name=CP1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 720 250 0 0 {name=l27 sig_type=std_logic lab=ib1}
C {lab_pin.sym} 720 310 0 0 {name=l28 sig_type=std_logic lab=vss}
T {bias line to OTA1} 760 320 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1080 280 0 0 {name=CP2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1080 250 0 0 {name=l29 sig_type=std_logic lab=ib2}
C {lab_pin.sym} 1080 310 0 0 {name=l30 sig_type=std_logic lab=vss}
T {bias line to OTA2} 1120 320 0 0 0.15 0.15 {}
T {start-up} 0 420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MS1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l31 sig_type=std_logic lab=sense}
C {lab_pin.sym} -20 500 0 0 {name=l32 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 20 470 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 500 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {copy of M4, its full current overrides MS3} 40 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 500 0 0 {name=MS3 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 470 0 0 {name=l35 sig_type=std_logic lab=sense}
C {lab_pin.sym} 340 500 0 0 {name=l36 sig_type=std_logic lab=kick}
C {lab_pin.sym} 380 530 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 500 0 0 {name=l38 sig_type=std_logic lab=vss}
T {holds sense low until the core runs, off afterwards} 400 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 500 0 0 {name=MS4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 530 0 0 {name=l39 sig_type=std_logic lab=kick}
C {lab_pin.sym} 700 500 0 0 {name=l40 sig_type=std_logic lab=sense}
C {lab_pin.sym} 740 470 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 500 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {inverter skewed high so kick follows the supply ramp} 760 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 500 0 0 {name=MS5 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 470 0 0 {name=l43 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1060 500 0 0 {name=l44 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1100 530 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 500 0 0 {name=l46 sig_type=std_logic lab=vss}
T {weak pull-down of the skewed inverter} 1120 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 500 0 0 {name=MS2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 470 0 0 {name=l47 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 1420 500 0 0 {name=l48 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1460 530 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 500 0 0 {name=l50 sig_type=std_logic lab=vss}
T {pulls the PMOS gates low until the core runs} 1480 540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 500 0 0 {name=CS1 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 470 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 530 0 0 {name=l52 sig_type=std_logic lab=kick}
T {about 60 fF: kick rises with the supply, whatever the ramp} 1840 540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2160 500 0 0 {name=CS2 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 470 0 0 {name=l53 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2160 530 0 0 {name=l54 sig_type=std_logic lab=vss}
T {about 60 fF: sense stays low while the supply ramps} 2200 540 0 0 0.15 0.15 {}
T {vcm divider and decoupling} 0 640 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 720 0 0 {name=R2 w=0.5e-6 l=120e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 690 0 0 {name=l55 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 0 750 0 0 {name=l56 sig_type=std_logic lab=vcm}
T {62 kohm, 124 kohm in all, 5 uA from the references} 40 760 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 360 720 0 0 {name=R3 w=0.5e-6 l=120e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 690 0 0 {name=l57 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 360 750 0 0 {name=l58 sig_type=std_logic lab=vrefn}
T {matched to R2 for vcm at 0.6 V} 400 760 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 720 720 0 0 {name=C1 model=cap_cmim w=27e-6 l=27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 690 0 0 {name=l59 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 720 750 0 0 {name=l60 sig_type=std_logic lab=vss}
T {1.1 pF holds vcm against the Cdb kick} 760 760 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1080 720 0 0 {name=C2 model=cap_cmim w=55e-6 l=55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 690 0 0 {name=l61 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1080 750 0 0 {name=l62 sig_type=std_logic lab=vss}
T {3 x 4.5 pF on vrefp} 1120 760 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1440 720 0 0 {name=C3 model=cap_cmim w=55e-6 l=55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 690 0 0 {name=l63 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1440 750 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 720 0 0 {name=C4 model=cap_cmim w=55e-6 l=55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 690 0 0 {name=l65 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1800 750 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2160 720 0 0 {name=C5 model=cap_cmim w=55e-6 l=55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 690 0 0 {name=l67 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 2160 750 0 0 {name=l68 sig_type=std_logic lab=vss}
T {3 x 4.5 pF on vrefn} 2200 760 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2520 720 0 0 {name=C6 model=cap_cmim w=55e-6 l=55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 690 0 0 {name=l69 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 2520 750 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 940 0 0 {name=C7 model=cap_cmim w=55e-6 l=55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 910 0 0 {name=l71 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 0 970 0 0 {name=l72 sig_type=std_logic lab=vss}
