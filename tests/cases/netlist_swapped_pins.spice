** the known netlist with XM1 drain and source swapped
**.subckt pair a b vdd vss
*.ipin a
XM1 vss a b vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 b a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
R1 a vss 10k m=1
**.ends
.end
