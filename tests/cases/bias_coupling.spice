* comparator with known bias-line coupling
.subckt comparator_spare inp inn out ibias vdd vss
X0 na inp tail vdd sg13_lv_pmos w=5u l=1u
X1 nb inn tail vdd sg13_lv_pmos w=5u l=1u
X2 o1 na vss vss sg13_lv_nmos w=1u l=2u
X3 vss o2 out vss sg13_lv_nmos w=0.5u l=0.13u
Cs0 ibias na 40f
Cs1 nb ibias 40f
Cs2 ibias o1 40f
Cs3 ibias o2 40f
Cs4 out ibias 40f
.ends comparator_spare

.subckt comparator inp inn out ibias vdd vss
X0 vdd o1 o2 vdd sg13_lv_pmos w=0.6u l=0.13u
X1 na inp tail vdd sg13_lv_pmos w=5u l=1u
X2 nb inn tail vdd sg13_lv_pmos w=5u l=1u
X3 nb na vss vss sg13_lv_nmos w=0.94u l=2u
X4 na nb vss vss sg13_lv_nmos w=0.94u l=2u
X5 o1 na vss vss sg13_lv_nmos w=1u l=2u
X6 vss o2 out vss sg13_lv_nmos w=0.5u l=0.13u
X7 vdd o2 out vdd sg13_lv_pmos w=1u l=0.13u
X8 pbias ibias vss vss sg13_lv_nmos w=1u l=2u
Cw0 ibias inn 4.237e-17
Cw1 ibias na 2.5f
Cw2 na ibias 1.75e-15
Cw3 nb ibias 0.75f
Cw4 ibias o1 1.2e-3p
CW5 o2 ibias 0.3125F
Cw6 ibias out
+ 1.5f
Cw7 out ibias 1.125fF
Cw8 ibias vss 20f
Cw9 ibias pbias 8f
Cw10 na nb 30f
.ends comparator

.subckt bias_tap ibias na out
Ct0 ibias na 60f
Ct1 out ibias 60f
.ends bias_tap
