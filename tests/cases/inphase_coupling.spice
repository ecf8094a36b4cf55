* comparator with known couplings between its switching nets
* In-phase sets: na, pm, o2 and nb, o1, out. Capacitors between two nets of one set
* count; those across the sets (na to nb, o1 to o2) and in the spare subcircuit do not.
.subckt comparator_spare inp inn out ibias vdd vss
X0 na inp tail vdd sg13_lv_pmos w=5u l=1u
X1 o1 na vss vss sg13_lv_nmos w=1u l=2u
Cs0 na pm 40f
Cs1 o1 out 40f
.ends comparator_spare

.subckt comparator inp inn out ibias vdd vss
X1 na inp tail vdd sg13_lv_pmos w=5u l=1u
X2 nb inn tail vdd sg13_lv_pmos w=5u l=1u
X3 nb na vss vss sg13_lv_nmos w=0.94u l=2u
X4 na nb vss vss sg13_lv_nmos w=0.94u l=2u
X5 pm nb vss vss sg13_lv_nmos w=1u l=2u
X6 pm pm vdd vdd sg13_lv_pmos w=1u l=1u
X7 o1 pm vdd vdd sg13_lv_pmos w=1u l=1u
X8 o1 na vss vss sg13_lv_nmos w=1u l=2u
X9 vdd o1 o2 vdd sg13_lv_pmos w=0.6u l=0.13u
X10 vss o2 out vss sg13_lv_nmos w=0.5u l=0.13u
Cc0 na pm 10f
Cc1 pm na 2.5e-15
Cc2 o2 na 0.25f
Cc3 pm o2
+ 1e-3p
Cc4 nb o1 0.375fF
Cc5 out nb 0.5f
Cc6 o1 out 3f
Cc7 out o1 1.5f
Cc8 na nb 30f
Cc9 o1 o2 20f
Cc10 o2 out 20f
Cc11 na vss 7f
.ends comparator
