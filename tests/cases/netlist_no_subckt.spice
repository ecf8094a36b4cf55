** the known netlist without its subcircuit line
*.ipin a
XM1 b a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 b a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
R1 a vss 10k m=1
**.ends
.end
