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
T {minimum, static logic} -740 -760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -720 0 0 {name=MIP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, static logic} -740 -550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -560 0 0 {name=MIN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -900 -640 0 0 {name=l1 lab=cal}
N -900 -640 -840 -640 {lab=cal}
N -820 -720 -840 -720 {lab=cal}
N -840 -720 -840 -640 {lab=cal}
N -840 -640 -840 -560 {lab=cal}
N -840 -560 -820 -560 {lab=cal}
N -780 -690 -780 -640 {lab=calb}
N -780 -640 -780 -590 {lab=calb}
N -780 -640 -720 -640 {lab=calb}
C {lab_pin.sym} -720 -640 0 1 {name=l2 lab=calb}
N -780 -750 -780 -900 {lab=vdd}
N -780 -720 -770 -720 {lab=vdd}
N -770 -720 -770 -900 {lab=vdd}
N -780 -530 -780 300 {lab=vss}
N -780 -560 -770 -560 {lab=vss}
N -770 -560 -770 300 {lab=vss}
T {minimum, static logic} -420 -760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 -720 0 0 {name=MIP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, static logic} -420 -550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 -560 0 0 {name=MIN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -640 0 0 {name=l3 lab=rst}
N -580 -640 -520 -640 {lab=rst}
N -500 -720 -520 -720 {lab=rst}
N -520 -720 -520 -640 {lab=rst}
N -520 -640 -520 -560 {lab=rst}
N -520 -560 -500 -560 {lab=rst}
N -460 -690 -460 -640 {lab=rstb}
N -460 -640 -460 -590 {lab=rstb}
N -460 -640 -400 -640 {lab=rstb}
C {lab_pin.sym} -400 -640 0 1 {name=l4 lab=rstb}
N -460 -750 -460 -900 {lab=vdd}
N -460 -720 -450 -720 {lab=vdd}
N -450 -720 -450 -900 {lab=vdd}
N -460 -530 -460 300 {lab=vss}
N -460 -560 -450 -560 {lab=vss}
N -450 -560 -450 300 {lab=vss}
T {Rin, 1 MOhm unit of 2} -40 -570 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 -600 3 0 {name=R1 w=0.5u l=1970u b=0 m=1 body=vss model=rppd spiceprefix=X}
T {Rin, 1 MOhm unit of 2} 160 -570 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 -600 3 0 {name=R2 w=0.5u l=1970u b=0 m=1 body=vss model=rppd spiceprefix=X}
T {Rf, 1 MOhm unit of 2} -40 -370 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 -400 3 0 {name=R3 w=0.5u l=1970u b=0 m=1 body=vss model=rppd spiceprefix=X}
T {Rf, 1 MOhm unit of 2} 160 -370 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 -400 3 0 {name=R4 w=0.5u l=1970u b=0 m=1 body=vss model=rppd spiceprefix=X}
T {Rf/2, one 1 MOhm unit} 230 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 -140 0 0 {name=R5 w=0.5u l=1970u b=0 m=1 body=vss model=rppd spiceprefix=X}
C {lab_pin.sym} -100 -600 0 0 {name=l5 lab=in}
N -100 -600 -30 -600 {lab=in}
N 30 -600 170 -600 {lab=ri1}
C {lab_wire.sym} 100 -600 0 0 {name=l6 lab=ri1}
C {lab_pin.sym} -100 -400 0 0 {name=l7 lab=fb}
N -100 -400 -30 -400 {lab=fb}
N 30 -400 170 -400 {lab=rf1}
C {lab_wire.sym} 100 -400 0 0 {name=l8 lab=rf1}
N 200 -110 200 300 {lab=vss}
T {Ron near 1 kOhm at 0.3 V, 0.05% of Rin} 340 -710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -630 0 0 {name=MR1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Ron near 1 kOhm at 0.3 V, 0.05% of Rin} 340 -510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -430 0 0 {name=MR2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Ron near 1 kOhm at 0.3 V, 0.05% of Rin} 340 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -230 0 0 {name=MR3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 230 -600 420 -600 {lab=ri}
C {lab_wire.sym} 300 -600 0 0 {name=l9 lab=ri}
N 230 -400 420 -400 {lab=rf}
C {lab_wire.sym} 300 -400 0 0 {name=l10 lab=rf}
N 200 -170 200 -200 {lab=rh}
N 200 -200 420 -200 {lab=rh}
C {lab_wire.sym} 300 -200 0 0 {name=l11 lab=rh}
N 360 -630 380 -630 {lab=calb}
C {lab_pin.sym} 360 -630 0 0 {name=l12 lab=calb}
N 420 -630 430 -630 {lab=vss}
N 430 -630 430 300 {lab=vss}
N 360 -430 380 -430 {lab=calb}
C {lab_pin.sym} 360 -430 0 0 {name=l13 lab=calb}
N 420 -430 430 -430 {lab=vss}
N 430 -430 430 300 {lab=vss}
N 360 -230 380 -230 {lab=calb}
C {lab_pin.sym} 360 -230 0 0 {name=l14 lab=calb}
N 420 -230 430 -230 {lab=vss}
N 430 -230 430 300 {lab=vss}
C {lab_pin.sym} 500 -760 0 0 {name=l15 lab=vg}
N 500 -760 600 -760 {lab=vg}
N 600 -760 600 -660 {lab=vg}
N 600 -660 600 -480 {lab=vg}
N 600 -480 600 -460 {lab=vg}
N 600 -460 600 -260 {lab=vg}
N 600 -260 600 -240 {lab=vg}
N 600 -240 600 -160 {lab=vg}
N 420 -660 600 -660 {lab=vg}
N 420 -460 600 -460 {lab=vg}
N 420 -260 600 -260 {lab=vg}
T {tie, low Ron so reset barely moves vg} 640 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -130 0 0 {name=MTIE l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 -130 560 -130 {lab=cal}
C {lab_pin.sym} 540 -130 0 0 {name=l16 lab=cal}
N 600 -100 600 -60 {lab=vmid}
N 600 -60 560 -60 {lab=vmid}
C {lab_pin.sym} 560 -60 0 0 {name=l17 lab=vmid}
N 600 -130 610 -130 {lab=vss}
N 610 -130 610 300 {lab=vss}
T {9 pF in two units, since a MIM may not exceed 5625 um2} 760 -830 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 -700 0 0 {name=CINT1 w=38.72u l=77.5u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1000 -700 0 0 {name=CINT2 w=38.72u l=77.5u m=1 model=cap_cmim spiceprefix=X}
N 600 -760 800 -760 {lab=vg}
N 800 -760 1000 -760 {lab=vg}
N 800 -760 800 -730 {lab=vg}
N 1000 -760 1000 -730 {lab=vg}
N 800 -670 800 -640 {lab=plate}
N 800 -640 1000 -640 {lab=plate}
N 1000 -640 1100 -640 {lab=plate}
N 1100 -640 1180 -640 {lab=plate}
N 1000 -670 1000 -640 {lab=plate}
C {lab_wire.sym} 1060 -640 0 0 {name=l18 lab=plate}
T {plate switch, helps at the top of the range} 1280 -810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -700 0 1 {name=MPP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {3.4 kOhm at 0.45 V, slow and cold} 1280 -510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -580 0 1 {name=MPN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1180 -640 1180 -670 {lab=plate}
N 1180 -640 1180 -610 {lab=plate}
N 1240 -700 1220 -700 {lab=cal}
C {lab_pin.sym} 1240 -700 0 1 {name=l19 lab=cal}
N 1240 -580 1220 -580 {lab=calb}
C {lab_pin.sym} 1240 -580 0 1 {name=l20 lab=calb}
N 1180 -700 1170 -700 {lab=vdd}
N 1170 -700 1170 -900 {lab=vdd}
N 1180 -580 1170 -580 {lab=vss}
N 1170 -580 1170 300 {lab=vss}
N 1180 -730 1180 -760 {lab=out}
N 1180 -760 1300 -760 {lab=out}
N 1300 -760 1300 -640 {lab=out}
N 1300 -640 1300 -520 {lab=out}
N 1300 -520 1300 -360 {lab=out}
N 1180 -550 1180 -520 {lab=out}
N 1180 -520 1300 -520 {lab=out}
T {partner, parks the plate, no current} 920 -370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -480 0 0 {name=MPAR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1100 -640 1100 -510 {lab=plate}
N 1040 -480 1060 -480 {lab=cal}
C {lab_pin.sym} 1040 -480 0 0 {name=l21 lab=cal}
N 1100 -450 1100 -410 {lab=vmid}
N 1100 -410 1060 -410 {lab=vmid}
C {lab_pin.sym} 1060 -410 0 0 {name=l22 lab=vmid}
N 1100 -480 1110 -480 {lab=vss}
N 1110 -480 1110 300 {lab=vss}
T {reset, for outputs near a rail} 720 -480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -420 0 0 {name=MRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset, either polarity} 720 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=MRN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 600 -480 920 -480 {lab=vg}
N 920 -480 920 -450 {lab=vg}
N 600 -240 920 -240 {lab=vg}
N 920 -240 920 -270 {lab=vg}
N 920 -390 920 -360 {lab=out}
N 920 -360 920 -330 {lab=out}
N 920 -360 1300 -360 {lab=out}
N 860 -420 880 -420 {lab=rstb}
C {lab_pin.sym} 860 -420 0 0 {name=l23 lab=rstb}
N 860 -300 880 -300 {lab=rst}
C {lab_pin.sym} 860 -300 0 0 {name=l24 lab=rst}
N 920 -420 930 -420 {lab=vdd}
N 930 -420 930 -900 {lab=vdd}
N 920 -300 930 -300 {lab=vss}
N 930 -300 930 300 {lab=vss}
T {0.5 pF, holds the OTA phase margin above 60 deg} 1530 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -300 0 0 {name=CCOMP w=30.1u l=11u m=1 model=cap_cmim spiceprefix=X}
N 1300 -640 1500 -640 {lab=out}
N 1500 -640 1600 -640 {lab=out}
N 1500 -640 1500 -330 {lab=out}
C {lab_pin.sym} 1600 -640 0 1 {name=l25 lab=out}
N 1500 -270 1500 300 {lab=vss}
N -900 -900 1230 -900 {lab=vdd}
C {lab_pin.sym} -900 -900 0 0 {name=l26 lab=vdd}
N -900 300 1500 300 {lab=vss}
C {lab_pin.sym} -900 300 0 0 {name=l27 lab=vss}
T {complements} -880 -960 0 0 0.3 0.3 {}
T {input, feedback and balance resistors, 1 MOhm units} -100 -700 0 0 0.3 0.3 {}
T {virtual-ground switches, open while cal} 300 -860 0 0 0.3 0.3 {}
T {integrating capacitor and plate switches} 760 -960 0 0 0.3 0.3 {}
T {output load} 1440 -420 0 0 0.3 0.3 {}
T {Every switch at vg sits at 0.3 V in operation, so its Ron stays linear. With cal high, the} -100 380 0 0 0.2 0.2 {}
T {resistors are open at vg, so the tie carries no current from in or fb.} -100 410 0 0 0.2 0.2 {}
