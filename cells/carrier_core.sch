v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -600 -1170 0 0 {name=p1 lab=tri}
C {opin.sym} -600 -1140 0 0 {name=p2 lab=vth}
C {ipin.sym} -600 -1110 0 0 {name=p3 lab=dir}
C {ipin.sym} -600 -1080 0 0 {name=p4 lab=cal}
C {ipin.sym} -600 -1050 0 0 {name=p5 lab=ibias}
C {ipin.sym} -600 -1020 0 0 {name=p6 lab=vhi}
C {ipin.sym} -600 -990 0 0 {name=p7 lab=vmid}
C {ipin.sym} -600 -960 0 0 {name=p8 lab=vlo}
C {iopin.sym} -600 -930 0 0 {name=p9 lab=vdd}
C {iopin.sym} -600 -900 0 0 {name=p10 lab=vss}
T {reference and sink mirrors} 0 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -900 0 0 {name=MN0 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -930 0 1 {name=l1 lab=nref}
C {lab_pin.sym} -20 -900 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -870 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -900 0 1 {name=l4 lab=vss}
T {bottom of self-cascode, long for matching} 80 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -750 0 0 {name=MN1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -780 0 1 {name=l5 lab=ibias}
C {lab_pin.sym} -20 -750 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 20 -720 0 1 {name=l7 lab=nref}
C {lab_pin.sym} 20 -750 0 1 {name=l8 lab=vss}
T {top, 16x W/L keeps it saturated} 80 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -900 0 0 {name=MN2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -930 0 1 {name=l9 lab=nsink}
C {lab_pin.sym} 520 -900 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 560 -870 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 560 -900 0 1 {name=l12 lab=vss}
T {copy of MN0, 1 uA sink} 620 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -750 0 0 {name=MN3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -780 0 1 {name=l13 lab=sink}
C {lab_pin.sym} 520 -750 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 560 -720 0 1 {name=l15 lab=nsink}
C {lab_pin.sym} 560 -750 0 1 {name=l16 lab=vss}
T {copy of MN1, saturated above 0.2 V} 620 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -900 0 0 {name=MN4 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -930 0 1 {name=l17 lab=ncopy}
C {lab_pin.sym} 1060 -900 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 1100 -870 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1100 -900 0 1 {name=l20 lab=vss}
T {copy of MN0, feeds PMOS reference} 1160 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -750 0 0 {name=MN5 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -780 0 1 {name=l21 lab=pbias}
C {lab_pin.sym} 1060 -750 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 1100 -720 0 1 {name=l23 lab=ncopy}
C {lab_pin.sym} 1100 -750 0 1 {name=l24 lab=vss}
T {copy of MN1} 1160 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -900 0 0 {name=MP0 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 -930 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1600 -900 0 0 {name=l26 lab=pbias}
C {lab_pin.sym} 1640 -870 0 1 {name=l27 lab=pref}
C {lab_pin.sym} 1640 -900 0 1 {name=l28 lab=vdd}
T {bottom of PMOS self-cascode} 1700 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -750 0 0 {name=MP1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 -780 0 1 {name=l29 lab=pref}
C {lab_pin.sym} 1600 -750 0 0 {name=l30 lab=pbias}
C {lab_pin.sym} 1640 -720 0 1 {name=l31 lab=pbias}
C {lab_pin.sym} 1640 -750 0 1 {name=l32 lab=vdd}
T {top, 16x W/L} 1700 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -900 0 0 {name=MP2 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -930 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 2140 -900 0 0 {name=l34 lab=pbias}
C {lab_pin.sym} 2180 -870 0 1 {name=l35 lab=psource}
C {lab_pin.sym} 2180 -900 0 1 {name=l36 lab=vdd}
T {copy of MP0, 1 uA source} 2240 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -750 0 0 {name=MP3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -780 0 1 {name=l37 lab=psource}
C {lab_pin.sym} 2140 -750 0 0 {name=l38 lab=pbias}
C {lab_pin.sym} 2180 -720 0 1 {name=l39 lab=source}
C {lab_pin.sym} 2180 -750 0 1 {name=l40 lab=vdd}
T {copy of MP1} 2240 -760 0 0 0.2 0.2 {}
T {current steering} 0 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -450 0 0 {name=MS0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -480 0 1 {name=l41 lab=tri}
C {lab_pin.sym} -20 -450 0 0 {name=l42 lab=fall}
C {lab_pin.sym} 20 -420 0 1 {name=l43 lab=sink}
C {lab_pin.sym} 20 -450 0 1 {name=l44 lab=vss}
T {sink to tri, small charge} 80 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -450 0 0 {name=MS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -480 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 520 -450 0 0 {name=l46 lab=fallb}
C {lab_pin.sym} 560 -420 0 1 {name=l47 lab=sink}
C {lab_pin.sym} 560 -450 0 1 {name=l48 lab=vss}
T {sink dump, keeps mirror on} 620 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -450 0 0 {name=MS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -480 0 1 {name=l49 lab=source}
C {lab_pin.sym} 1060 -450 0 0 {name=l50 lab=rise}
C {lab_pin.sym} 1100 -420 0 1 {name=l51 lab=tri}
C {lab_pin.sym} 1100 -450 0 1 {name=l52 lab=vss}
T {source to tri, NMOS for low tri} 1160 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -450 0 0 {name=MS3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 -480 0 1 {name=l53 lab=source}
C {lab_pin.sym} 1600 -450 0 0 {name=l54 lab=riseb}
C {lab_pin.sym} 1640 -420 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1640 -450 0 1 {name=l56 lab=vss}
T {source dump, keeps mirror on} 1700 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=MT0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l57 lab=vhi}
C {lab_pin.sym} -20 -250 0 0 {name=l58 lab=fallb}
C {lab_pin.sym} 20 -220 0 1 {name=l59 lab=vth}
C {lab_pin.sym} 20 -250 0 1 {name=l60 lab=vss}
T {no DC current, Ron uncritical} 80 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -250 0 0 {name=MT1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -280 0 1 {name=l61 lab=vlo}
C {lab_pin.sym} 520 -250 0 0 {name=l62 lab=fall}
C {lab_pin.sym} 560 -220 0 1 {name=l63 lab=vth}
C {lab_pin.sym} 560 -250 0 1 {name=l64 lab=vss}
T {no DC current, Ron uncritical} 620 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -250 0 0 {name=MK0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -280 0 1 {name=l65 lab=vmid}
C {lab_pin.sym} 1060 -250 0 0 {name=l66 lab=cal}
C {lab_pin.sym} 1100 -220 0 1 {name=l67 lab=tri}
C {lab_pin.sym} 1100 -250 0 1 {name=l68 lab=vss}
T {park, Ron far below the 150k tap} 1160 -260 0 0 0.2 0.2 {}
T {cal forces vth to vhi, so tri parked at vmid holds dir low} 0 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MI0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l70 lab=dir}
C {lab_pin.sym} 20 630 0 1 {name=l71 lab=dirb}
C {lab_pin.sym} 20 600 0 1 {name=l72 lab=vdd}
T {logic, 2x NMOS} 80 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=MI0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l73 lab=dirb}
C {lab_pin.sym} -20 750 0 0 {name=l74 lab=dir}
C {lab_pin.sym} 20 780 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 20 750 0 1 {name=l76 lab=vss}
T {logic, minimum} 80 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 630 600 0 0 {name=MFPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 650 570 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 610 600 0 0 {name=l78 lab=dirb}
C {lab_pin.sym} 650 630 0 1 {name=l79 lab=mf_mid}
C {lab_pin.sym} 650 600 0 1 {name=l80 lab=vdd}
T {series pair, 4x NMOS} 710 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 630 750 0 0 {name=MFPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 650 720 0 1 {name=l81 lab=mf_mid}
C {lab_pin.sym} 610 750 0 0 {name=l82 lab=cal}
C {lab_pin.sym} 650 780 0 1 {name=l83 lab=fall}
C {lab_pin.sym} 650 750 0 1 {name=l84 lab=vdd}
T {series pair, 4x NMOS} 710 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 630 900 0 0 {name=MFNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 650 870 0 1 {name=l85 lab=fall}
C {lab_pin.sym} 610 900 0 0 {name=l86 lab=dirb}
C {lab_pin.sym} 650 930 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 650 900 0 1 {name=l88 lab=vss}
T {logic, minimum} 710 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 630 1050 0 0 {name=MFNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 650 1020 0 1 {name=l89 lab=fall}
C {lab_pin.sym} 610 1050 0 0 {name=l90 lab=cal}
C {lab_pin.sym} 650 1080 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 650 1050 0 1 {name=l92 lab=vss}
T {logic, minimum} 710 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 600 0 0 {name=MRPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 570 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1240 600 0 0 {name=l94 lab=dir}
C {lab_pin.sym} 1280 630 0 1 {name=l95 lab=mr_mid}
C {lab_pin.sym} 1280 600 0 1 {name=l96 lab=vdd}
T {series pair, 4x NMOS} 1340 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 750 0 0 {name=MRPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 720 0 1 {name=l97 lab=mr_mid}
C {lab_pin.sym} 1240 750 0 0 {name=l98 lab=cal}
C {lab_pin.sym} 1280 780 0 1 {name=l99 lab=rise}
C {lab_pin.sym} 1280 750 0 1 {name=l100 lab=vdd}
T {series pair, 4x NMOS} 1340 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 900 0 0 {name=MRNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 870 0 1 {name=l101 lab=rise}
C {lab_pin.sym} 1240 900 0 0 {name=l102 lab=dir}
C {lab_pin.sym} 1280 930 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1280 900 0 1 {name=l104 lab=vss}
T {logic, minimum} 1340 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1050 0 0 {name=MRNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1020 0 1 {name=l105 lab=rise}
C {lab_pin.sym} 1240 1050 0 0 {name=l106 lab=cal}
C {lab_pin.sym} 1280 1080 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1280 1050 0 1 {name=l108 lab=vss}
T {logic, minimum} 1340 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1890 600 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1910 570 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1870 600 0 0 {name=l110 lab=fall}
C {lab_pin.sym} 1910 630 0 1 {name=l111 lab=fallb}
C {lab_pin.sym} 1910 600 0 1 {name=l112 lab=vdd}
T {logic, 2x NMOS} 1970 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1890 750 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1910 720 0 1 {name=l113 lab=fallb}
C {lab_pin.sym} 1870 750 0 0 {name=l114 lab=fall}
C {lab_pin.sym} 1910 780 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1910 750 0 1 {name=l116 lab=vss}
T {logic, minimum} 1970 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 600 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 570 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 2500 600 0 0 {name=l118 lab=rise}
C {lab_pin.sym} 2540 630 0 1 {name=l119 lab=riseb}
C {lab_pin.sym} 2540 600 0 1 {name=l120 lab=vdd}
T {logic, 2x NMOS} 2600 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 750 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 720 0 1 {name=l121 lab=riseb}
C {lab_pin.sym} 2500 750 0 0 {name=l122 lab=rise}
C {lab_pin.sym} 2540 780 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2540 750 0 1 {name=l124 lab=vss}
T {logic, minimum} 2600 740 0 0 0.2 0.2 {}
T {steering logic: fall = dir and not cal, rise = not dir and not cal} 0 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=C0 model=cap_cmim w=52.0e-6 l=52.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 1 {name=l125 lab=tri}
C {lab_pin.sym} 0 1330 0 1 {name=l126 lab=vss}
T {two halves of 8.13 pF, 256 kHz at tt} 60 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 540 1300 0 0 {name=C1 model=cap_cmim w=52.0e-6 l=52.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 540 1270 0 1 {name=l127 lab=tri}
C {lab_pin.sym} 540 1330 0 1 {name=l128 lab=vss}
T {second half of C_tri} 600 1290 0 0 0.2 0.2 {}
T {bottom plates on vss, so their substrate parasitic is shorted} 0 1380 0 0 0.2 0.2 {}
C {capa.sym} 1260 1300 0 0 {name=C2 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1260 1270 0 1 {name=l129 lab=tri}
C {lab_pin.sym} 1260 1330 0 1 {name=l130 lab=vss}
T {estimate: tri wiring to the comparator} 1320 1290 0 0 0.2 0.2 {}
C {capa.sym} 1890 1300 0 0 {name=C3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1890 1270 0 1 {name=l131 lab=vth}
C {lab_pin.sym} 1890 1330 0 1 {name=l132 lab=vss}
T {estimate: vth wiring} 1950 1290 0 0 0.2 0.2 {}
C {capa.sym} 0 1600 0 0 {name=CW1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1570 0 0 {name=lwCW1 sig_type=std_logic lab=sink}
C {lab_pin.sym} 0 1630 0 0 {name=lvCW1 sig_type=std_logic lab=vss}
C {capa.sym} 160 1600 0 0 {name=CW2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 160 1570 0 0 {name=lwCW2 sig_type=std_logic lab=source}
C {lab_pin.sym} 160 1630 0 0 {name=lvCW2 sig_type=std_logic lab=vss}
C {capa.sym} 320 1600 0 0 {name=CW3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 1570 0 0 {name=lwCW3 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 320 1630 0 0 {name=lvCW3 sig_type=std_logic lab=vss}
C {capa.sym} 480 1600 0 0 {name=CW4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 480 1570 0 0 {name=lwCW4 sig_type=std_logic lab=psource}
C {lab_pin.sym} 480 1630 0 0 {name=lvCW4 sig_type=std_logic lab=vss}
C {capa.sym} 640 1600 0 0 {name=CW5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 640 1570 0 0 {name=lwCW5 sig_type=std_logic lab=nref}
C {lab_pin.sym} 640 1630 0 0 {name=lvCW5 sig_type=std_logic lab=vss}
C {capa.sym} 800 1600 0 0 {name=CW6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 1570 0 0 {name=lwCW6 sig_type=std_logic lab=pref}
C {lab_pin.sym} 800 1630 0 0 {name=lvCW6 sig_type=std_logic lab=vss}
C {capa.sym} 960 1600 0 0 {name=CW7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 960 1570 0 0 {name=lwCW7 sig_type=std_logic lab=ncopy}
C {lab_pin.sym} 960 1630 0 0 {name=lvCW7 sig_type=std_logic lab=vss}
C {capa.sym} 1120 1600 0 0 {name=CW8 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1120 1570 0 0 {name=lwCW8 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1120 1630 0 0 {name=lvCW8 sig_type=std_logic lab=vss}
C {capa.sym} 1280 1600 0 0 {name=CW9 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1280 1570 0 0 {name=lwCW9 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1280 1630 0 0 {name=lvCW9 sig_type=std_logic lab=vss}
C {capa.sym} 1440 1600 0 0 {name=CW10 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1440 1570 0 0 {name=lwCW10 sig_type=std_logic lab=mf_mid}
C {lab_pin.sym} 1440 1630 0 0 {name=lvCW10 sig_type=std_logic lab=vss}
C {capa.sym} 1600 1600 0 0 {name=CW11 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 1570 0 0 {name=lwCW11 sig_type=std_logic lab=mr_mid}
C {lab_pin.sym} 1600 1630 0 0 {name=lvCW11 sig_type=std_logic lab=vss}
C {capa.sym} 1760 1600 0 0 {name=CW12 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1760 1570 0 0 {name=lwCW12 sig_type=std_logic lab=fall}
C {lab_pin.sym} 1760 1630 0 0 {name=lvCW12 sig_type=std_logic lab=vss}
C {capa.sym} 1920 1600 0 0 {name=CW13 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1920 1570 0 0 {name=lwCW13 sig_type=std_logic lab=fallb}
C {lab_pin.sym} 1920 1630 0 0 {name=lvCW13 sig_type=std_logic lab=vss}
C {capa.sym} 2080 1600 0 0 {name=CW14 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2080 1570 0 0 {name=lwCW14 sig_type=std_logic lab=rise}
C {lab_pin.sym} 2080 1630 0 0 {name=lvCW14 sig_type=std_logic lab=vss}
C {capa.sym} 2240 1600 0 0 {name=CW15 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2240 1570 0 0 {name=lwCW15 sig_type=std_logic lab=riseb}
C {lab_pin.sym} 2240 1630 0 0 {name=lvCW15 sig_type=std_logic lab=vss}
C {capa.sym} 2400 1600 0 0 {name=CW16 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2400 1570 0 0 {name=lwCW16 sig_type=std_logic lab=dirb}
C {lab_pin.sym} 2400 1630 0 0 {name=lvCW16 sig_type=std_logic lab=vss}
T {estimates: local wiring on the internal nets above} 0 1660 0 0 0.2 0.2 {}
