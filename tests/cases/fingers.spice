* three fingers of one switch, two of another, a lone device and a capacitor
.subckt fingers a b g gb vdd vss
X0 a g b vss sg13_lv_nmos ad=1p pd=6u as=2p ps=10u w=5u l=0.5u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=1p pd=6u as=3p ps=12u w=5u l=0.5u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=1p pd=6u as=2p ps=10u w=4u l=0.5u pre_layout=0
X3 a gb b vdd sg13_lv_pmos ad=1p pd=6u as=1p ps=6u w=5u l=0.2u pre_layout=0
X4 b gb a vdd sg13_lv_pmos ad=1p pd=6u as=1p ps=6u w=5u l=0.2u pre_layout=0
X5 a g b vss sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=5u l=1u pre_layout=0
X6 a b cap_cmim l=12.9u w=12.9u
Cw0 a b 1.5e-15
.ends fingers
