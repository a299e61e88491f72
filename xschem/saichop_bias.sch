v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {saichop bias} 0 -460 0 0 0.5 0.5 {}
C {iopin.sym} 0 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} 80 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} 160 -360 0 0 {name=p3 lab=vrefp}
C {iopin.sym} 240 -360 0 0 {name=p4 lab=vrefn}
C {opin.sym} 320 -360 0 0 {name=p5 lab=vcm}
C {opin.sym} 400 -360 0 0 {name=p6 lab=ib1}
C {opin.sym} 480 -360 0 0 {name=p7 lab=ib2}
N -100 -200 2400 -200 {lab=vdd}
C {lab_pin.sym} -100 -200 0 1 {name=l1 sig_type=std_logic lab=vdd}
N -100 400 2400 400 {lab=vss}
C {lab_pin.sym} -100 400 0 1 {name=l2 sig_type=std_logic lab=vss}
T {constant-gm core} 0 -290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 1 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 1 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M2 l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 320 230 0 0 {name=R1 w=1e-6 l=46e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
N 80 -130 80 -200 {lab=vdd}
C {lab_pin.sym} 80 -100 0 0 {name=l3 sig_type=std_logic lab=vdd}
N 320 -130 320 -200 {lab=vdd}
C {lab_pin.sym} 320 -100 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 100 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 100 0 0 {name=l6 sig_type=std_logic lab=vss}
N 80 -70 80 40 {lab=vn}
N 80 40 80 70 {lab=vn}
N 80 40 200 40 {lab=vn}
N 200 40 200 100 {lab=vn}
N 120 100 200 100 {lab=vn}
N 200 100 280 100 {lab=vn}
N 320 -70 320 -40 {lab=vpb}
N 320 -40 320 70 {lab=vpb}
N 320 -40 200 -40 {lab=vpb}
N 200 -40 200 -100 {lab=vpb}
N 120 -100 200 -100 {lab=vpb}
N 200 -100 280 -100 {lab=vpb}
N 80 130 80 400 {lab=vss}
C {lab_wire.sym} 200 40 0 0 {name=l7 sig_type=std_logic lab=vn}
C {lab_wire.sym} 200 -100 0 0 {name=l8 sig_type=std_logic lab=vpb}
C {lab_wire.sym} 320 200 0 0 {name=l9 sig_type=std_logic lab=ns}
N 320 130 320 200 {lab=ns}
N 320 260 320 400 {lab=vss}
T {M1: unit NMOS, L 2 um for output resistance and matching} -340 160 0 0 0.15 0.15 {}
T {M2: K = 4 against M1, sets the gm of the loop} 360 60 0 0 0.15 0.15 {}
T {R1: rppd 46 um, 10 uA at typ with K = 4} 360 220 0 0 0.15 0.15 {}
T {M3: PMOS mirror, same size as M4} -340 -60 0 0 0.15 0.15 {}
T {M4: PMOS diode, 10 uA at Vsg near 0.7 V} 360 -60 0 0 0.15 0.15 {}
T {output mirrors} 560 -290 0 0 0.3 0.3 {}
N 200 -100 200 -160 {lab=vpb}
N 200 -160 580 -160 {lab=vpb}
N 580 -160 780 -160 {lab=vpb}
N 780 -160 980 -160 {lab=vpb}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M5 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 -130 620 -200 {lab=vdd}
C {lab_pin.sym} 620 -100 0 0 {name=l10 sig_type=std_logic lab=vdd}
N 580 -160 580 -100 {lab=vpb}
C {sg13g2_pr/cap_cpara.sym} 620 60 0 0 {name=CP1 model=cparasitic C=20f spiceprefix=X}
N 620 -70 620 0 {lab=ib1}
N 620 0 620 30 {lab=ib1}
N 620 0 680 0 {lab=ib1}
C {lab_pin.sym} 680 0 0 0 {name=l11 sig_type=std_logic lab=ib1}
N 620 90 620 400 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=M6 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 -130 820 -200 {lab=vdd}
C {lab_pin.sym} 820 -100 0 0 {name=l12 sig_type=std_logic lab=vdd}
N 780 -160 780 -100 {lab=vpb}
C {sg13g2_pr/cap_cpara.sym} 820 60 0 0 {name=CP2 model=cparasitic C=20f spiceprefix=X}
N 820 -70 820 0 {lab=ib2}
N 820 0 820 30 {lab=ib2}
N 820 0 880 0 {lab=ib2}
C {lab_pin.sym} 880 0 0 0 {name=l13 sig_type=std_logic lab=ib2}
N 820 90 820 400 {lab=vss}
T {M5, M6: 1:1 with M4, 10 uA into the OTA1 and OTA2 diodes} 560 160 0 0 0.15 0.15 {}
T {CP1, CP2: bias line wires, 20 fF} 560 190 0 0 0.15 0.15 {}
T {start-up} 1000 -290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MS1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MS3 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MS4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MS5 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 100 0 0 {name=MS2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1300 -100 0 0 {name=CS1 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1100 250 0 0 {name=CS2 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
N 980 -160 980 -100 {lab=vpb}
N 1020 -130 1020 -200 {lab=vdd}
C {lab_pin.sym} 1020 -100 0 0 {name=l14 sig_type=std_logic lab=vdd}
N 1220 -130 1220 -200 {lab=vdd}
C {lab_pin.sym} 1220 -100 0 0 {name=l15 sig_type=std_logic lab=vdd}
N 1020 130 1020 400 {lab=vss}
C {lab_pin.sym} 1020 100 0 0 {name=l16 sig_type=std_logic lab=vss}
N 1220 130 1220 400 {lab=vss}
C {lab_pin.sym} 1220 100 0 0 {name=l17 sig_type=std_logic lab=vss}
N 1440 130 1440 400 {lab=vss}
C {lab_pin.sym} 1440 100 0 0 {name=l18 sig_type=std_logic lab=vss}
N 1020 -70 1020 0 {lab=sense}
N 1020 0 1020 70 {lab=sense}
N 1020 0 1100 0 {lab=sense}
N 1100 0 1180 0 {lab=sense}
N 1180 -100 1180 0 {lab=sense}
N 1180 0 1180 100 {lab=sense}
N 1100 0 1100 220 {lab=sense}
N 1100 280 1100 400 {lab=vss}
N 1220 -70 1220 0 {lab=kick}
N 1220 0 1220 70 {lab=kick}
N 1220 0 1300 0 {lab=kick}
N 1300 0 1400 0 {lab=kick}
N 1400 0 1400 100 {lab=kick}
N 1300 -70 1300 0 {lab=kick}
N 1300 -130 1300 -200 {lab=vdd}
N 980 100 980 180 {lab=kick}
N 980 180 1300 180 {lab=kick}
N 1300 180 1300 0 {lab=kick}
C {lab_pin.sym} 1440 70 0 0 {name=l19 sig_type=std_logic lab=vpb}
C {lab_wire.sym} 1020 0 0 0 {name=l20 sig_type=std_logic lab=sense}
C {lab_wire.sym} 1300 0 0 0 {name=l21 sig_type=std_logic lab=kick}
T {MS1: copy of the core current, pulls sense up once the core runs} 1040 -260 0 0 0.15 0.15 {}
T {MS3: 0.3/2 um, weak pull-down of sense while kick is high} 1040 320 0 0 0.15 0.15 {}
T {MS4, MS5: inverter skewed high, so kick follows the supply ramp} 1240 230 0 0 0.15 0.15 {}
T {MS2: pulls the PMOS gates low until the core runs, then off with Vgs = 0} 1460 160 0 0 0.15 0.15 {}
T {CS1: about 60 fF, kick rises with the supply whatever the ramp} 1340 -60 0 0 0.15 0.15 {}
T {CS2: about 60 fF, sense stays low while the supply ramps} 1140 340 0 0 0.15 0.15 {}
T {vcm divider and decoupling} 1800 -290 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1800 -50 0 0 {name=R2 w=0.5e-6 l=120e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1800 70 0 0 {name=R3 w=0.5e-6 l=120e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1900 60 0 0 {name=C1 model=cap_cmim w=27e-6 l=27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -80 0 0 {name=l22 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1800 100 0 0 {name=l23 sig_type=std_logic lab=vrefn}
N 1800 -20 1800 10 {lab=vcm}
N 1800 10 1800 40 {lab=vcm}
N 1800 10 1900 10 {lab=vcm}
N 1900 10 1900 30 {lab=vcm}
C {lab_pin.sym} 1900 10 0 0 {name=l24 sig_type=std_logic lab=vcm}
N 1900 90 1900 400 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 60 0 0 {name=C2 model=cap_cmim w=55e-6 l=55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 30 0 0 {name=l25 sig_type=std_logic lab=vrefp}
N 2000 90 2000 400 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2080 60 0 0 {name=C3 model=cap_cmim w=55e-6 l=55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2080 30 0 0 {name=l26 sig_type=std_logic lab=vrefp}
N 2080 90 2080 400 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2160 60 0 0 {name=C4 model=cap_cmim w=55e-6 l=55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 30 0 0 {name=l27 sig_type=std_logic lab=vrefp}
N 2160 90 2160 400 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2240 60 0 0 {name=C5 model=cap_cmim w=55e-6 l=55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 30 0 0 {name=l28 sig_type=std_logic lab=vrefn}
N 2240 90 2240 400 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2320 60 0 0 {name=C6 model=cap_cmim w=55e-6 l=55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2320 30 0 0 {name=l29 sig_type=std_logic lab=vrefn}
N 2320 90 2320 400 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 60 0 0 {name=C7 model=cap_cmim w=55e-6 l=55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 30 0 0 {name=l30 sig_type=std_logic lab=vrefn}
N 2400 90 2400 400 {lab=vss}
T {R2, R3: matched rppd, 62 kohm each, 5 uA from the references for vcm at 0.6 V} 1840 180 0 0 0.15 0.15 {}
T {C1: 1.1 pF holds vcm against the Cdb kick} 1840 210 0 0 0.15 0.15 {}
T {C2 to C7: 3 x 4.5 pF on each reference} 1840 240 0 0 0.15 0.15 {}
