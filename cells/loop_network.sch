v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -1300 0 0 {name=p1 lab=in}
C {ipin.sym} -700 -1270 0 0 {name=p2 lab=fb}
C {iopin.sym} -700 -1240 0 0 {name=p3 lab=vg}
C {iopin.sym} -700 -1210 0 0 {name=p4 lab=out}
C {ipin.sym} -700 -1180 0 0 {name=p5 lab=vmid}
C {ipin.sym} -700 -1150 0 0 {name=p6 lab=cal}
C {ipin.sym} -700 -1120 0 0 {name=p7 lab=rst}
C {iopin.sym} -700 -1090 0 0 {name=p8 lab=vdd}
C {iopin.sym} -700 -1060 0 0 {name=p9 lab=vss}
T {input, feedback and balance resistors, 1 MOhm units} -40 -1410 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -1300 0 0 {name=R1 w=0.5u l=1970u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 0 -1330 0 1 {name=l1 lab=in}
C {lab_pin.sym} 0 -1270 0 1 {name=l2 lab=ri1}
T {Rin, 1 MOhm unit of 2} -60 -1252 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 380 -1300 0 0 {name=R2 w=0.5u l=1970u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 380 -1330 0 1 {name=l3 lab=ri1}
C {lab_pin.sym} 380 -1270 0 1 {name=l4 lab=ri}
T {Rin, 1 MOhm unit of 2} 320 -1252 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 760 -1300 0 0 {name=R3 w=0.5u l=1970u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 760 -1330 0 1 {name=l5 lab=fb}
C {lab_pin.sym} 760 -1270 0 1 {name=l6 lab=rf1}
T {Rf, 1 MOhm unit of 2} 700 -1252 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1140 -1300 0 0 {name=R4 w=0.5u l=1970u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 1140 -1330 0 1 {name=l7 lab=rf1}
C {lab_pin.sym} 1140 -1270 0 1 {name=l8 lab=rf}
T {Rf, 1 MOhm unit of 2} 1080 -1252 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 -1080 0 0 {name=R5 w=0.5u l=1970u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} 0 -1110 0 1 {name=l9 lab=rh}
C {lab_pin.sym} 0 -1050 0 1 {name=l10 lab=vss}
T {Rf/2, one 1 MOhm unit} -60 -1032 0 0 0.15 0.15 {}
T {virtual-ground switches, open while cal} -40 -960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -850 0 0 {name=MR1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -880 0 1 {name=l11 lab=vg}
C {lab_pin.sym} -20 -850 0 0 {name=l12 lab=calb}
C {lab_pin.sym} 20 -820 0 1 {name=l13 lab=ri}
C {lab_pin.sym} 20 -850 0 1 {name=l14 lab=vss}
T {Ron near 1 kOhm at 0.3 V, 0.05% of Rin} -60 -802 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -850 0 0 {name=MR2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -880 0 1 {name=l15 lab=vg}
C {lab_pin.sym} 360 -850 0 0 {name=l16 lab=calb}
C {lab_pin.sym} 400 -820 0 1 {name=l17 lab=rf}
C {lab_pin.sym} 400 -850 0 1 {name=l18 lab=vss}
T {Ron near 1 kOhm at 0.3 V, 0.05% of Rin} 320 -802 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -850 0 0 {name=MR3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -880 0 1 {name=l19 lab=vg}
C {lab_pin.sym} 740 -850 0 0 {name=l20 lab=calb}
C {lab_pin.sym} 780 -820 0 1 {name=l21 lab=rh}
C {lab_pin.sym} 780 -850 0 1 {name=l22 lab=vss}
T {Ron near 1 kOhm at 0.3 V, 0.05% of Rin} 700 -802 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -850 0 0 {name=MTIE l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 -880 0 1 {name=l23 lab=vg}
C {lab_pin.sym} 1120 -850 0 0 {name=l24 lab=cal}
C {lab_pin.sym} 1160 -820 0 1 {name=l25 lab=vmid}
C {lab_pin.sym} 1160 -850 0 1 {name=l26 lab=vss}
T {tie, low Ron so reset barely moves vg} 1080 -802 0 0 0.15 0.15 {}
T {integrating capacitor and plate switches} -40 -510 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -400 0 0 {name=CINT1 w=38.72u l=77.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 -430 0 1 {name=l27 lab=vg}
C {lab_pin.sym} 0 -370 0 1 {name=l28 lab=plate}
T {9 pF in two units, since a MIM may not exceed 5625 um2} -60 -352 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 -400 0 0 {name=CINT2 w=38.72u l=77.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 200 -430 0 1 {name=l27b lab=vg}
C {lab_pin.sym} 200 -370 0 1 {name=l28b lab=plate}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -400 0 0 {name=MPN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -430 0 1 {name=l29 lab=plate}
C {lab_pin.sym} 360 -400 0 0 {name=l30 lab=calb}
C {lab_pin.sym} 400 -370 0 1 {name=l31 lab=out}
C {lab_pin.sym} 400 -400 0 1 {name=l32 lab=vss}
T {3.4 kOhm at 0.45 V, slow and cold} 320 -352 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -400 0 0 {name=MPP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -370 0 1 {name=l33 lab=plate}
C {lab_pin.sym} 740 -400 0 0 {name=l34 lab=cal}
C {lab_pin.sym} 780 -430 0 1 {name=l35 lab=out}
C {lab_pin.sym} 780 -400 0 1 {name=l36 lab=vdd}
T {plate switch, helps at the top of the range} 700 -352 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -400 0 0 {name=MPAR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 -430 0 1 {name=l37 lab=plate}
C {lab_pin.sym} 1120 -400 0 0 {name=l38 lab=cal}
C {lab_pin.sym} 1160 -370 0 1 {name=l39 lab=vmid}
C {lab_pin.sym} 1160 -400 0 1 {name=l40 lab=vss}
T {partner, parks the plate, no current} 1080 -352 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -180 0 0 {name=MRN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l41 lab=out}
C {lab_pin.sym} -20 -180 0 0 {name=l42 lab=rst}
C {lab_pin.sym} 20 -150 0 1 {name=l43 lab=vg}
C {lab_pin.sym} 20 -180 0 1 {name=l44 lab=vss}
T {reset, either polarity} -60 -132 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -180 0 0 {name=MRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -150 0 1 {name=l45 lab=out}
C {lab_pin.sym} 360 -180 0 0 {name=l46 lab=rstb}
C {lab_pin.sym} 400 -210 0 1 {name=l47 lab=vg}
C {lab_pin.sym} 400 -180 0 1 {name=l48 lab=vdd}
T {reset, for outputs near a rail} 320 -132 0 0 0.15 0.15 {}
T {complements} 1660 -1410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -1300 0 0 {name=MIN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -1330 0 1 {name=l49 lab=calb}
C {lab_pin.sym} 1680 -1300 0 0 {name=l50 lab=cal}
C {lab_pin.sym} 1720 -1270 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1720 -1300 0 1 {name=l52 lab=vss}
T {minimum, static logic} 1640 -1252 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -1300 0 0 {name=MIP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -1270 0 1 {name=l53 lab=calb}
C {lab_pin.sym} 2060 -1300 0 0 {name=l54 lab=cal}
C {lab_pin.sym} 2100 -1330 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 2100 -1300 0 1 {name=l56 lab=vdd}
T {minimum, static logic} 2020 -1252 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -1080 0 0 {name=MIN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -1110 0 1 {name=l57 lab=rstb}
C {lab_pin.sym} 1680 -1080 0 0 {name=l58 lab=rst}
C {lab_pin.sym} 1720 -1050 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1720 -1080 0 1 {name=l60 lab=vss}
T {minimum, static logic} 1640 -1032 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -1080 0 0 {name=MIP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -1050 0 1 {name=l61 lab=rstb}
C {lab_pin.sym} 2060 -1080 0 0 {name=l62 lab=rst}
C {lab_pin.sym} 2100 -1110 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 2100 -1080 0 1 {name=l64 lab=vdd}
T {minimum, static logic} 2020 -1032 0 0 0.15 0.15 {}
T {Every switch at vg sits at 0.3 V in operation, so its Ron stays linear. With cal high, the} 1700 -300 0 0 0.2 0.2 {}
T {resistors are open at vg, so the tie carries no current from in or fb.} 1700 -270 0 0 0.2 0.2 {}
T {output load} 1660 -810 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1700 -700 0 0 {name=CCOMP w=30.1u l=11u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1700 -730 0 1 {name=l65 lab=out}
C {lab_pin.sym} 1700 -670 0 1 {name=l66 lab=vss}
T {0.5 pF, holds the OTA phase margin above 60 deg} 1640 -652 0 0 0.15 0.15 {}
