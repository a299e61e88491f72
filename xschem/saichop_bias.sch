v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -400 -900 100 -900 {lab=vdd}
N 100 -900 300 -900 {lab=vdd}
N 300 -900 500 -900 {lab=vdd}
N 500 -900 700 -900 {lab=vdd}
N 700 -900 960 -900 {lab=vdd}
N 960 -900 1180 -900 {lab=vdd}
N 1180 -900 1260 -900 {lab=vdd}
N 1260 -900 2500 -900 {lab=vdd}
N -400 -300 100 -300 {lab=vss}
N 100 -300 300 -300 {lab=vss}
N 300 -300 560 -300 {lab=vss}
N 560 -300 760 -300 {lab=vss}
N 760 -300 880 -300 {lab=vss}
N 880 -300 960 -300 {lab=vss}
N 960 -300 1180 -300 {lab=vss}
N 1180 -300 1360 -300 {lab=vss}
N 1360 -300 1700 -300 {lab=vss}
N 1700 -300 1900 -300 {lab=vss}
N 1900 -300 1980 -300 {lab=vss}
N 1980 -300 2060 -300 {lab=vss}
N 2060 -300 2200 -300 {lab=vss}
N 2200 -300 2280 -300 {lab=vss}
N 2280 -300 2360 -300 {lab=vss}
N 2360 -300 2500 -300 {lab=vss}
N 100 -900 100 -810 {lab=vdd}
N 300 -900 300 -810 {lab=vdd}
N 140 -780 200 -780 {lab=vpb}
N 200 -780 260 -780 {lab=vpb}
N 300 -750 300 -720 {lab=vpb}
N 300 -720 300 -650 {lab=vpb}
N 300 -650 300 -590 {lab=vpb}
N 200 -720 300 -720 {lab=vpb}
N 200 -780 200 -720 {lab=vpb}
N 300 -650 360 -650 {lab=vpb}
N 140 -560 200 -560 {lab=vn}
N 200 -560 260 -560 {lab=vn}
N 100 -750 100 -680 {lab=vn}
N 100 -680 100 -620 {lab=vn}
N 100 -620 100 -590 {lab=vn}
N 100 -620 200 -620 {lab=vn}
N 200 -620 200 -560 {lab=vn}
N 300 -530 300 -510 {lab=ns}
N 300 -510 300 -490 {lab=ns}
N 100 -530 100 -300 {lab=vss}
N 300 -430 300 -300 {lab=vss}
N 500 -900 500 -810 {lab=vdd}
N 500 -750 500 -670 {lab=ib1}
N 500 -670 500 -560 {lab=ib1}
N 500 -670 560 -670 {lab=ib1}
N 560 -670 560 -630 {lab=ib1}
N 560 -570 560 -300 {lab=vss}
N 700 -900 700 -810 {lab=vdd}
N 700 -750 700 -670 {lab=ib2}
N 700 -670 700 -560 {lab=ib2}
N 700 -670 760 -670 {lab=ib2}
N 760 -670 760 -630 {lab=ib2}
N 760 -570 760 -300 {lab=vss}
N 960 -900 960 -810 {lab=vdd}
N 960 -750 960 -620 {lab=sense}
N 960 -620 960 -600 {lab=sense}
N 960 -600 960 -490 {lab=sense}
N 880 -620 960 -620 {lab=sense}
N 880 -620 880 -570 {lab=sense}
N 960 -600 1050 -600 {lab=sense}
N 1050 -600 1140 -600 {lab=sense}
N 1140 -700 1140 -600 {lab=sense}
N 1140 -600 1140 -460 {lab=sense}
N 880 -510 880 -300 {lab=vss}
N 960 -430 960 -300 {lab=vss}
N 1180 -900 1180 -730 {lab=vdd}
N 1180 -670 1180 -580 {lab=kick}
N 1180 -580 1180 -530 {lab=kick}
N 1180 -530 1180 -490 {lab=kick}
N 1000 -530 1180 -530 {lab=kick}
N 1000 -530 1000 -460 {lab=kick}
N 1180 -580 1220 -580 {lab=kick}
N 1220 -580 1260 -580 {lab=kick}
N 1260 -580 1320 -580 {lab=kick}
N 1320 -580 1320 -460 {lab=kick}
N 1260 -610 1260 -580 {lab=kick}
N 1260 -900 1260 -670 {lab=vdd}
N 1180 -430 1180 -300 {lab=vss}
N 1360 -540 1360 -490 {lab=vpb}
N 1360 -430 1360 -300 {lab=vss}
N 1600 -770 1600 -730 {lab=vrefp}
N 1600 -670 1600 -630 {lab=vcm}
N 1600 -630 1600 -590 {lab=vcm}
N 1600 -630 1700 -630 {lab=vcm}
N 1700 -630 1760 -630 {lab=vcm}
N 1600 -530 1600 -480 {lab=vrefn}
N 1700 -570 1700 -300 {lab=vss}
N 1900 -660 1900 -630 {lab=vrefp}
N 1900 -570 1900 -300 {lab=vss}
N 1980 -660 1980 -630 {lab=vrefp}
N 1980 -570 1980 -300 {lab=vss}
N 2060 -660 2060 -630 {lab=vrefp}
N 2060 -570 2060 -300 {lab=vss}
N 2200 -660 2200 -630 {lab=vrefn}
N 2200 -570 2200 -300 {lab=vss}
N 2280 -660 2280 -630 {lab=vrefn}
N 2280 -570 2280 -300 {lab=vss}
N 2360 -660 2360 -630 {lab=vrefn}
N 2360 -570 2360 -300 {lab=vss}
N 1900 -660 1980 -660 {lab=vrefp}
N 1980 -660 2060 -660 {lab=vrefp}
N 1860 -660 1900 -660 {lab=vrefp}
N 2200 -660 2280 -660 {lab=vrefn}
N 2280 -660 2360 -660 {lab=vrefn}
N 2360 -660 2400 -660 {lab=vrefn}
T {saichop bias} -400 -1160 0 0 0.5 0.5 {}
C {iopin.sym} -400 -1060 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -1060 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -1060 0 0 {name=p3 lab=vrefp}
C {iopin.sym} -100 -1060 0 0 {name=p4 lab=vrefn}
C {opin.sym} 0 -1060 0 0 {name=p5 lab=vcm}
C {opin.sym} 100 -1060 0 0 {name=p6 lab=ib1}
C {opin.sym} 200 -1060 0 0 {name=p7 lab=ib2}
C {lab_pin.sym} -400 -900 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -400 -300 0 0 {name=l2 sig_type=std_logic lab=vss}
T {constant-gm core} -400 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -780 0 1 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -780 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -780 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -780 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -560 0 1 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -560 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -560 0 0 {name=M2 l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -560 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 300 -460 0 0 {name=R1 w=1e-6 l=46e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 360 -650 0 1 {name=l7 sig_type=std_logic lab=vpb}
C {lab_wire.sym} 100 -680 0 0 {name=l8 sig_type=std_logic lab=vn}
C {lab_wire.sym} 300 -510 0 0 {name=l9 sig_type=std_logic lab=ns}
T {M3: PMOS mirror, same size as M4} -400 -800 0 0 0.15 0.15 {}
T {M4: PMOS diode, 10 uA at Vsg near 0.7 V} -400 -775 0 0 0.15 0.15 {}
T {M1: unit NMOS, L 2 um for output resistance and matching} -400 -580 0 0 0.15 0.15 {}
T {M2: K = 4 against M1, sets the gm of the loop} -400 -555 0 0 0.15 0.15 {}
T {R1: rppd 46 um, 10 uA at typ with K = 4} -400 -470 0 0 0.15 0.15 {}
T {output mirrors} 440 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -780 0 0 {name=M5 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -780 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 -780 0 0 {name=l11 sig_type=std_logic lab=vpb}
C {sg13g2_pr/cap_cpara.sym} 560 -600 0 0 {name=CP1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 500 -560 0 0 {name=l12 sig_type=std_logic lab=ib1}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -780 0 0 {name=M6 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -780 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 -780 0 0 {name=l14 sig_type=std_logic lab=vpb}
C {sg13g2_pr/cap_cpara.sym} 760 -600 0 0 {name=CP2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 700 -560 0 0 {name=l15 sig_type=std_logic lab=ib2}
T {M5, M6: 1:1 with M4, 10 uA into the OTA1 and OTA2 diodes} 440 -960 0 0 0.15 0.15 {}
T {CP1, CP2: bias line wires, 20 fF} 440 -935 0 0 0.15 0.15 {}
T {start-up} 860 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -780 0 0 {name=MS1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -780 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -780 0 0 {name=l17 sig_type=std_logic lab=vpb}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -460 0 1 {name=MS3 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -460 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 880 -540 0 0 {name=CS2 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -700 0 0 {name=MS4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -700 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -460 0 0 {name=MS5 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -460 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1260 -640 0 0 {name=CS1 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -460 0 0 {name=MS2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -460 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1050 -600 0 0 {name=l22 sig_type=std_logic lab=sense}
C {lab_wire.sym} 1220 -580 0 0 {name=l23 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1360 -540 0 1 {name=l24 sig_type=std_logic lab=vpb}
T {MS1: copy of the core current, pulls sense up once the core runs} 860 -240 0 0 0.15 0.15 {}
T {MS3: 0.3/2 um, weak pull-down of sense while kick is high} 860 -215 0 0 0.15 0.15 {}
T {CS2: about 60 fF, sense stays low while the supply ramps} 860 -190 0 0 0.15 0.15 {}
T {MS4, MS5: inverter skewed high, so kick follows the supply ramp} 860 -165 0 0 0.15 0.15 {}
T {CS1: about 60 fF, kick rises with the supply whatever the ramp} 860 -140 0 0 0.15 0.15 {}
T {MS2: pulls the PMOS gates low until the core runs, then off with Vgs = 0} 860 -115 0 0 0.15 0.15 {}
T {vcm divider and decoupling} 1560 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1600 -700 0 0 {name=R2 w=0.5e-6 l=120e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1600 -560 0 0 {name=R3 w=0.5e-6 l=120e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1700 -600 0 0 {name=C1 model=cap_cmim w=27e-6 l=27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -770 0 0 {name=l25 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1760 -630 0 1 {name=l26 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1600 -480 0 0 {name=l27 sig_type=std_logic lab=vrefn}
C {sg13g2_pr/cap_cmim.sym} 1900 -600 0 0 {name=C2 model=cap_cmim w=55e-6 l=55e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1980 -600 0 0 {name=C3 model=cap_cmim w=55e-6 l=55e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2060 -600 0 0 {name=C4 model=cap_cmim w=55e-6 l=55e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2200 -600 0 0 {name=C5 model=cap_cmim w=55e-6 l=55e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2280 -600 0 0 {name=C6 model=cap_cmim w=55e-6 l=55e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2360 -600 0 0 {name=C7 model=cap_cmim w=55e-6 l=55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1860 -660 0 0 {name=l28 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 2400 -660 0 1 {name=l29 sig_type=std_logic lab=vrefn}
T {R2, R3: matched rppd, 62 kohm each, 5 uA from the references for vcm at 0.6 V} 1560 -240 0 0 0.15 0.15 {}
T {C1: 1.1 pF holds vcm against the Cdb kick} 1560 -215 0 0 0.15 0.15 {}
T {C2 to C7: 3 x 4.5 pF on each reference} 1560 -190 0 0 0.15 0.15 {}
