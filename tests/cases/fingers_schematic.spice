* schematic of the fingers case: one switch drawn b to a, two devices that share nets and length
**.subckt fingers a b g gb vdd vss
XMN1 b g a vss sg13_lv_nmos w=14u l=0.5u ng=3 m=1
XMP1 a gb b vdd sg13_lv_pmos w=5u l=0.2u ng=1 m=1
XMP2 b gb a vdd sg13_lv_pmos w=5u l=0.2u ng=1 m=1
XMN2 a g b vss sg13_lv_nmos w=5u l=1u ng=1 m=1
XCP1 a vss cparasitic C=2f
**.ends
