v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -800 0 0 {name=p1 lab=gp}
C {ipin.sym} -600 -840 0 0 {name=p2 lab=gn}
C {iopin.sym} -600 -880 0 0 {name=p3 lab=out}
C {iopin.sym} -600 -920 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 -960 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP l=0.13u w=1000u ng=100 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {Ron 2 Ohm at 1.2 V, 10 um fingers} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN l=0.13u w=400u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} 420 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l7 sig_type=std_logic lab=gn}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {Ron 2 Ohm at 1.2 V, 10 um fingers} 490 -20 0 0 0.2 0.2 {}
C {capa.sym} 0 160 0 0 {name=CW m=1 value=1p footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 130 0 0 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 190 0 0 {name=l10 sig_type=std_logic lab=vss}
T {estimate: pin wiring to the receiver pad} 90 140 0 0 0.2 0.2 {}
