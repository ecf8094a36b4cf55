* series chains, as Magic extracts them
.subckt ladder a b c d e f p q r x vdd vss
X0 a n1 vss rppd l=10u w=0.5u
X1 n2 n1 vss rppd l=10u w=0.5u
X2 n2 b vss rppd l=10u w=0.5u
X3 c m1 vss rppd l=5u w=0.5u
X4 m1 m2 vss rppd l=5u w=0.5u
X5 m2 m3 vss rppd l=5u w=0.5u
X6 m3 d vss rppd l=5u w=0.5u
X7 e t vss rppd l=8u w=0.5u
X8 t f vss rppd l=8u w=0.5u
X9 x t vss vss sg13_lv_nmos ad=0.2p pd=1.8u as=0.1p ps=0.9u w=1u l=0.13u pre_layout=0
X10 vss t x vss sg13_lv_nmos ad=0.1p pd=0.9u as=0.2p ps=1.8u w=1u l=0.13u pre_layout=0
X11 q p vss rppd l=6u w=0.5u
X12 p r vss rppd l=6u w=0.5u
X13 vss vss vss rppd l=10u w=0.5u
Cw0 n1 vss 3f
Cw1 vss n2 3f
Cw2 a vss 1f
Cw3 n2 x 3f
Cw4 x b 0.5f
Cw5 n1 n2 9f
Cw6 a n1 3f
Cw7 n2 m1 12f
Cw8 m3 vss 4f
Cw9 t vss 2f
Cw10 p vss 1f
Cw11 vss p 0.5f
.ends ladder
