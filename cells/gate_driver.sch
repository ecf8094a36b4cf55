v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -800 0 0 {name=p1 lab=in}
C {ipin.sym} -600 -840 0 0 {name=p2 lab=cal}
C {opin.sym} -600 -880 0 0 {name=p3 lab=gp}
C {opin.sym} -600 -920 0 0 {name=p4 lab=gn}
C {iopin.sym} -600 -960 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 -1000 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MPC1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 190 0 1 {name=l2 sig_type=std_logic lab=calb}
C {lab_pin.sym} -20 160 0 0 {name=l3 sig_type=std_logic lab=cal}
C {lab_pin.sym} 20 160 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {calibration inverter, minimum} 90 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=MNC1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 1 {name=l5 sig_type=std_logic lab=calb}
C {lab_pin.sym} 420 190 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 160 0 0 {name=l7 sig_type=std_logic lab=cal}
C {lab_pin.sym} 420 160 0 1 {name=l8 sig_type=std_logic lab=vss}
T {minimum} 490 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 160 0 0 {name=MPA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 130 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 190 0 1 {name=l10 sig_type=std_logic lab=ab}
C {lab_pin.sym} 780 160 0 0 {name=l11 sig_type=std_logic lab=in}
C {lab_pin.sym} 820 160 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {NAND of in and calb} 890 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 160 0 0 {name=MPA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 130 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 190 0 1 {name=l14 sig_type=std_logic lab=ab}
C {lab_pin.sym} 1180 160 0 0 {name=l15 sig_type=std_logic lab=calb}
C {lab_pin.sym} 1220 160 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {parallel pull-up} 1290 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 160 0 0 {name=MNA1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 130 0 1 {name=l17 sig_type=std_logic lab=ab}
C {lab_pin.sym} 1620 190 0 1 {name=l18 sig_type=std_logic lab=na1}
C {lab_pin.sym} 1580 160 0 0 {name=l19 sig_type=std_logic lab=in}
C {lab_pin.sym} 1620 160 0 1 {name=l20 sig_type=std_logic lab=vss}
T {stacked pair, twice minimum} 1690 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 160 0 0 {name=MNA2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 130 0 1 {name=l21 sig_type=std_logic lab=na1}
C {lab_pin.sym} 2020 190 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 160 0 0 {name=l23 sig_type=std_logic lab=calb}
C {lab_pin.sym} 2020 160 0 1 {name=l24 sig_type=std_logic lab=vss}
T {stacked pair, twice minimum} 2090 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MPA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 350 0 1 {name=l26 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 320 0 0 {name=l27 sig_type=std_logic lab=ab}
C {lab_pin.sym} 20 320 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {request a, small load} 90 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=MNA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 1 {name=l29 sig_type=std_logic lab=a}
C {lab_pin.sym} 420 350 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 320 0 0 {name=l31 sig_type=std_logic lab=ab}
C {lab_pin.sym} 420 320 0 1 {name=l32 sig_type=std_logic lab=vss}
T {request a, small load} 490 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MPS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 510 0 1 {name=l34 sig_type=std_logic lab=gnl}
C {lab_pin.sym} -20 480 0 0 {name=l35 sig_type=std_logic lab=gn}
C {lab_pin.sym} 20 480 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {senses gn, minimum for late release} 90 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=MNS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=l37 sig_type=std_logic lab=gnl}
C {lab_pin.sym} 420 510 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 480 0 0 {name=l39 sig_type=std_logic lab=gn}
C {lab_pin.sym} 420 480 0 1 {name=l40 sig_type=std_logic lab=vss}
T {minimum} 490 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 480 0 0 {name=MPP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 450 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 510 0 1 {name=l42 sig_type=std_logic lab=p0}
C {lab_pin.sym} 780 480 0 0 {name=l43 sig_type=std_logic lab=a}
C {lab_pin.sym} 820 480 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {NAND a, gnl} 890 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 480 0 0 {name=MPP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 510 0 1 {name=l46 sig_type=std_logic lab=p0}
C {lab_pin.sym} 1180 480 0 0 {name=l47 sig_type=std_logic lab=gnl}
C {lab_pin.sym} 1220 480 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {parallel pull-up} 1290 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 480 0 0 {name=MNP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 450 0 1 {name=l49 sig_type=std_logic lab=p0}
C {lab_pin.sym} 1620 510 0 1 {name=l50 sig_type=std_logic lab=np1}
C {lab_pin.sym} 1580 480 0 0 {name=l51 sig_type=std_logic lab=a}
C {lab_pin.sym} 1620 480 0 1 {name=l52 sig_type=std_logic lab=vss}
T {stacked} 1690 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 480 0 0 {name=MNP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 450 0 1 {name=l53 sig_type=std_logic lab=np1}
C {lab_pin.sym} 2020 510 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 480 0 0 {name=l55 sig_type=std_logic lab=gnl}
C {lab_pin.sym} 2020 480 0 1 {name=l56 sig_type=std_logic lab=vss}
T {stacked} 2090 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MPP3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 670 0 1 {name=l58 sig_type=std_logic lab=p1}
C {lab_pin.sym} -20 640 0 0 {name=l59 sig_type=std_logic lab=p0}
C {lab_pin.sym} 20 640 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {taper 3.5} 90 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 640 0 0 {name=MNP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 610 0 1 {name=l61 sig_type=std_logic lab=p1}
C {lab_pin.sym} 420 670 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 640 0 0 {name=l63 sig_type=std_logic lab=p0}
C {lab_pin.sym} 420 640 0 1 {name=l64 sig_type=std_logic lab=vss}
T {taper 3.5} 490 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 640 0 0 {name=MPP4 l=0.13u w=14u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 610 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 670 0 1 {name=l66 sig_type=std_logic lab=p2}
C {lab_pin.sym} 780 640 0 0 {name=l67 sig_type=std_logic lab=p1}
C {lab_pin.sym} 820 640 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {taper 3.5} 890 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 640 0 0 {name=MNP4 l=0.13u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 610 0 1 {name=l69 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1220 670 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 640 0 0 {name=l71 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1220 640 0 1 {name=l72 sig_type=std_logic lab=vss}
T {taper 3.5} 1290 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 640 0 0 {name=MPP5 l=0.13u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 610 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 670 0 1 {name=l74 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1580 640 0 0 {name=l75 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1620 640 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {taper 3.5} 1690 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 640 0 0 {name=MNP5 l=0.13u w=25u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 610 0 1 {name=l77 sig_type=std_logic lab=p3}
C {lab_pin.sym} 2020 670 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 640 0 0 {name=l79 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2020 640 0 1 {name=l80 sig_type=std_logic lab=vss}
T {taper 3.5} 2090 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPP6 l=0.13u w=170u ng=34 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 830 0 1 {name=l82 sig_type=std_logic lab=gp}
C {lab_pin.sym} -20 800 0 0 {name=l83 sig_type=std_logic lab=p3}
C {lab_pin.sym} 20 800 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {drives 1000 um bridge PMOS gate} 90 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MNP6 l=0.13u w=85u ng=17 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l85 sig_type=std_logic lab=gp}
C {lab_pin.sym} 420 830 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 800 0 0 {name=l87 sig_type=std_logic lab=p3}
C {lab_pin.sym} 420 800 0 1 {name=l88 sig_type=std_logic lab=vss}
T {drives 1000 um bridge PMOS gate} 490 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MPS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 990 0 1 {name=l90 sig_type=std_logic lab=gpl}
C {lab_pin.sym} -20 960 0 0 {name=l91 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 960 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {senses gp, minimum for late release} 90 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 960 0 0 {name=MNS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l93 sig_type=std_logic lab=gpl}
C {lab_pin.sym} 420 990 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 960 0 0 {name=l95 sig_type=std_logic lab=gp}
C {lab_pin.sym} 420 960 0 1 {name=l96 sig_type=std_logic lab=vss}
T {minimum} 490 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 960 0 0 {name=MPN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 930 0 1 {name=l97 sig_type=std_logic lab=pn1}
C {lab_pin.sym} 820 990 0 1 {name=l98 sig_type=std_logic lab=n0}
C {lab_pin.sym} 780 960 0 0 {name=l99 sig_type=std_logic lab=a}
C {lab_pin.sym} 820 960 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {NOR a, gpl, stacked pull-up} 890 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 960 0 0 {name=MPN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 990 0 1 {name=l102 sig_type=std_logic lab=pn1}
C {lab_pin.sym} 1180 960 0 0 {name=l103 sig_type=std_logic lab=gpl}
C {lab_pin.sym} 1220 960 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {stacked pull-up} 1290 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 960 0 0 {name=MNN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 1 {name=l105 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1620 990 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 960 0 0 {name=l107 sig_type=std_logic lab=a}
C {lab_pin.sym} 1620 960 0 1 {name=l108 sig_type=std_logic lab=vss}
T {NOR pull-down} 1690 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 960 0 0 {name=MNN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 930 0 1 {name=l109 sig_type=std_logic lab=n0}
C {lab_pin.sym} 2020 990 0 1 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 960 0 0 {name=l111 sig_type=std_logic lab=gpl}
C {lab_pin.sym} 2020 960 0 1 {name=l112 sig_type=std_logic lab=vss}
T {NOR pull-down} 2090 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=MPN3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1150 0 1 {name=l114 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 1120 0 0 {name=l115 sig_type=std_logic lab=n0}
C {lab_pin.sym} 20 1120 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {taper 3} 90 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1120 0 0 {name=MNN3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1090 0 1 {name=l117 sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 1150 0 1 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1120 0 0 {name=l119 sig_type=std_logic lab=n0}
C {lab_pin.sym} 420 1120 0 1 {name=l120 sig_type=std_logic lab=vss}
T {taper 3} 490 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1120 0 0 {name=MPN4 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1090 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1150 0 1 {name=l122 sig_type=std_logic lab=n2}
C {lab_pin.sym} 780 1120 0 0 {name=l123 sig_type=std_logic lab=n1}
C {lab_pin.sym} 820 1120 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {taper 3} 890 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1120 0 0 {name=MNN4 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1090 0 1 {name=l125 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1220 1150 0 1 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 1120 0 0 {name=l127 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1220 1120 0 1 {name=l128 sig_type=std_logic lab=vss}
T {taper 3} 1290 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1120 0 0 {name=MPN5 l=0.13u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1090 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1150 0 1 {name=l130 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1580 1120 0 0 {name=l131 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1620 1120 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {taper 3} 1690 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1120 0 0 {name=MNN5 l=0.13u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1090 0 1 {name=l133 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2020 1150 0 1 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 1120 0 0 {name=l135 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2020 1120 0 1 {name=l136 sig_type=std_logic lab=vss}
T {taper 3} 2090 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=MPN6 l=0.13u w=90u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1310 0 1 {name=l138 sig_type=std_logic lab=gn}
C {lab_pin.sym} -20 1280 0 0 {name=l139 sig_type=std_logic lab=n3}
C {lab_pin.sym} 20 1280 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {drives 400 um bridge NMOS gate} 90 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1280 0 0 {name=MNN6 l=0.13u w=45u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1250 0 1 {name=l141 sig_type=std_logic lab=gn}
C {lab_pin.sym} 420 1310 0 1 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1280 0 0 {name=l143 sig_type=std_logic lab=n3}
C {lab_pin.sym} 420 1280 0 1 {name=l144 sig_type=std_logic lab=vss}
T {drives 400 um bridge NMOS gate} 490 1260 0 0 0.2 0.2 {}
C {capa.sym} 0 1440 0 0 {name=CWP m=1 value=100f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1410 0 0 {name=l145 sig_type=std_logic lab=gp}
C {lab_pin.sym} 0 1470 0 0 {name=l146 sig_type=std_logic lab=vss}
T {estimate: gate wiring to the bridge} 90 1420 0 0 0.2 0.2 {}
C {capa.sym} 400 1440 0 0 {name=CWN m=1 value=60f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 1410 0 0 {name=l147 sig_type=std_logic lab=gn}
C {lab_pin.sym} 400 1470 0 0 {name=l148 sig_type=std_logic lab=vss}
T {estimate: gate wiring to the bridge} 490 1420 0 0 0.2 0.2 {}
C {capa.sym} 0 1400 0 0 {name=CW1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1370 0 0 {name=lwCW1 sig_type=std_logic lab=calb}
C {lab_pin.sym} 0 1430 0 0 {name=lvCW1 sig_type=std_logic lab=vss}
C {capa.sym} 160 1400 0 0 {name=CW2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 160 1370 0 0 {name=lwCW2 sig_type=std_logic lab=ab}
C {lab_pin.sym} 160 1430 0 0 {name=lvCW2 sig_type=std_logic lab=vss}
C {capa.sym} 320 1400 0 0 {name=CW3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 1370 0 0 {name=lwCW3 sig_type=std_logic lab=na1}
C {lab_pin.sym} 320 1430 0 0 {name=lvCW3 sig_type=std_logic lab=vss}
C {capa.sym} 480 1400 0 0 {name=CW4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 480 1370 0 0 {name=lwCW4 sig_type=std_logic lab=a}
C {lab_pin.sym} 480 1430 0 0 {name=lvCW4 sig_type=std_logic lab=vss}
C {capa.sym} 640 1400 0 0 {name=CW5 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 640 1370 0 0 {name=lwCW5 sig_type=std_logic lab=gnl}
C {lab_pin.sym} 640 1430 0 0 {name=lvCW5 sig_type=std_logic lab=vss}
C {capa.sym} 800 1400 0 0 {name=CW6 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 1370 0 0 {name=lwCW6 sig_type=std_logic lab=p0}
C {lab_pin.sym} 800 1430 0 0 {name=lvCW6 sig_type=std_logic lab=vss}
C {capa.sym} 960 1400 0 0 {name=CW7 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 960 1370 0 0 {name=lwCW7 sig_type=std_logic lab=np1}
C {lab_pin.sym} 960 1430 0 0 {name=lvCW7 sig_type=std_logic lab=vss}
C {capa.sym} 1120 1400 0 0 {name=CW8 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1120 1370 0 0 {name=lwCW8 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1120 1430 0 0 {name=lvCW8 sig_type=std_logic lab=vss}
C {capa.sym} 1280 1400 0 0 {name=CW9 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1280 1370 0 0 {name=lwCW9 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1280 1430 0 0 {name=lvCW9 sig_type=std_logic lab=vss}
C {capa.sym} 1440 1400 0 0 {name=CW10 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1440 1370 0 0 {name=lwCW10 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1440 1430 0 0 {name=lvCW10 sig_type=std_logic lab=vss}
C {capa.sym} 1600 1400 0 0 {name=CW11 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 1370 0 0 {name=lwCW11 sig_type=std_logic lab=gpl}
C {lab_pin.sym} 1600 1430 0 0 {name=lvCW11 sig_type=std_logic lab=vss}
C {capa.sym} 1760 1400 0 0 {name=CW12 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1760 1370 0 0 {name=lwCW12 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1760 1430 0 0 {name=lvCW12 sig_type=std_logic lab=vss}
C {capa.sym} 1920 1400 0 0 {name=CW13 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1920 1370 0 0 {name=lwCW13 sig_type=std_logic lab=pn1}
C {lab_pin.sym} 1920 1430 0 0 {name=lvCW13 sig_type=std_logic lab=vss}
C {capa.sym} 2080 1400 0 0 {name=CW14 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2080 1370 0 0 {name=lwCW14 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2080 1430 0 0 {name=lvCW14 sig_type=std_logic lab=vss}
C {capa.sym} 2240 1400 0 0 {name=CW15 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2240 1370 0 0 {name=lwCW15 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2240 1430 0 0 {name=lvCW15 sig_type=std_logic lab=vss}
C {capa.sym} 2400 1400 0 0 {name=CW16 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2400 1370 0 0 {name=lwCW16 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2400 1430 0 0 {name=lvCW16 sig_type=std_logic lab=vss}
T {estimates: local wiring on the internal nets above} 0 1460 0 0 0.2 0.2 {}
