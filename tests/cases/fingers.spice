* fingers, as Magic extracts them
.subckt pair inp out tail vdd vss
X0 out inp tail vdd sg13_lv_pmos ad=95f pd=0.88u as=60f ps=0.6u w=0.5u l=2u pre_layout=0
X1 tail inp out vdd sg13_lv_pmos ad=40f pd=0.4u as=95f ps=0.88u w=0.5u l=2u pre_layout=0
X2 out inp tail vdd sg13_lv_pmos ad=95f pd=0.88u as=60f ps=0.6u w=0.5u l=2u pre_layout=0
X3 out inp tail vdd sg13_lv_pmos ad=95f pd=0.88u as=60f ps=0.6u w=1u l=2u pre_layout=0
X4 vdd vdd vdd vdd sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=2u pre_layout=0
X5 tail vss cap_cmim l=10u w=10u
Cw0 out vss 1.5e-15
.ends pair
