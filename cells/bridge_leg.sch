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
T {Ron 2 Ohm at 1.2 V, 10 um fingers} 100 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP l=0.13u w=1000u ng=100 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Ron 2 Ohm at 1.2 V, 10 um fingers} 100 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MN l=0.13u w=400u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
T {estimate: pin wiring to the receiver pad} 460 140 0 0 0.2 0.2 {}
C {capa.sym} 400 160 0 0 {name=CW m=1 value=1p footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -60 0 0 0 {name=l1 lab=gp}
N -60 0 -20 0 {lab=gp}
C {lab_pin.sym} -60 160 0 0 {name=l2 lab=gn}
N -60 160 -20 160 {lab=gn}
N 20 30 20 80 {lab=out}
N 20 80 20 130 {lab=out}
N 20 80 400 80 {lab=out}
N 400 80 400 130 {lab=out}
C {lab_pin.sym} 400 80 0 1 {name=l3 lab=out}
N 20 -30 20 -80 {lab=vdd}
N 20 0 30 0 {lab=vdd}
N 30 0 30 -80 {lab=vdd}
N 20 190 20 240 {lab=vss}
N 20 160 30 160 {lab=vss}
N 30 160 30 240 {lab=vss}
N 400 190 400 240 {lab=vss}
N -60 -80 30 -80 {lab=vdd}
C {lab_pin.sym} -60 -80 0 0 {name=l4 lab=vdd}
N -60 240 400 240 {lab=vss}
C {lab_pin.sym} -60 240 0 0 {name=l5 lab=vss}
