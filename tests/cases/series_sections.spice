* a chain of seven segments, cut into sections of five and two
.subckt sections g h vss
X0 g k1 vss rppd l=10u w=0.5u
X1 k1 k2 vss rppd l=10u w=0.5u
X2 k2 k3 vss rppd l=10u w=0.5u
X3 k3 k4 vss rppd l=10u w=0.5u
X4 k4 k5 vss rppd l=10u w=0.5u
X5 k5 k6 vss rppd l=10u w=0.5u
X6 k6 h vss rppd l=10u w=0.5u
Cw0 k2 vss 5f
Cw1 vss k6 4f
.ends sections
