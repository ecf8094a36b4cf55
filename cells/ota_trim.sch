v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -1300 0 0 {name=p1 lab=inp}
C {ipin.sym} -700 -1270 0 0 {name=p2 lab=inn}
C {opin.sym} -700 -1240 0 0 {name=p3 lab=out}
C {ipin.sym} -700 -1210 0 0 {name=p4 lab=ibias}
C {ipin.sym} -700 -1180 0 0 {name=p5 lab=cal}
C {ipin.sym} -700 -1150 0 0 {name=p6 lab=t0}
C {ipin.sym} -700 -1120 0 0 {name=p7 lab=t1}
C {ipin.sym} -700 -1090 0 0 {name=p8 lab=t2}
C {ipin.sym} -700 -1060 0 0 {name=p9 lab=t3}
C {ipin.sym} -700 -1030 0 0 {name=p10 lab=t4}
C {ipin.sym} -700 -1000 0 0 {name=p11 lab=t5}
C {iopin.sym} -700 -970 0 0 {name=p12 lab=vdd}
C {iopin.sym} -700 -940 0 0 {name=p13 lab=vss}
T {bias} -40 -1410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1300 0 0 {name=MB l=1.8u w=8.64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -1330 0 1 {name=l1 lab=nb}
C {lab_pin.sym} -20 -1300 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -1270 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -1300 0 1 {name=l4 lab=vss}
T {ibias diode, 8 units of 1/8 uA} -60 -1252 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -300 -1150 0 0 {name=CB model=cap_cmim w=36.0e-6 l=36.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 -1180 0 1 {name=lcb1 lab=ibias}
C {lab_pin.sym} -300 -1120 0 1 {name=lcb2 lab=vss}
T {1.9 pF bias decoupling, keeps switching kicks off the mirror gates} -420 -1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -1300 0 0 {name=MBC l=1.5u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -1330 0 1 {name=l5 lab=ibias}
C {lab_pin.sym} 360 -1300 0 0 {name=l6 lab=vbnc}
C {lab_pin.sym} 400 -1270 0 1 {name=l7 lab=nb}
C {lab_pin.sym} 400 -1300 0 1 {name=l8 lab=vss}
T {wide-swing cascode, MB drain at fold level} 320 -1252 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -1300 0 0 {name=MBP l=1.8u w=4.32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -1330 0 1 {name=l9 lab=np}
C {lab_pin.sym} 740 -1300 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 780 -1270 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 780 -1300 0 1 {name=l12 lab=vss}
T {4 units, 0.5 uA for vbp} 700 -1252 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -1300 0 0 {name=MBPC l=1.5u w=12.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 -1330 0 1 {name=l13 lab=vbp}
C {lab_pin.sym} 1120 -1300 0 0 {name=l14 lab=vbnc}
C {lab_pin.sym} 1160 -1270 0 1 {name=l15 lab=np}
C {lab_pin.sym} 1160 -1300 0 1 {name=l16 lab=vss}
T {cascode, Vds of MBP as the sinks} 1080 -1252 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1080 0 0 {name=MPB l=2.4u w=2.0u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1050 0 1 {name=l17 lab=vbp}
C {lab_pin.sym} -20 -1080 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 20 -1110 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 -1080 0 1 {name=l20 lab=vdd}
T {4 PMOS units, vbp diode} -60 -1032 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -1080 0 0 {name=MPC l=2.4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -1050 0 1 {name=l21 lab=vbnc}
C {lab_pin.sym} 360 -1080 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 400 -1110 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 400 -1080 0 1 {name=l24 lab=vdd}
T {1 unit, 0.125 uA into MNC} 320 -1032 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -1080 0 0 {name=MNC l=3.8u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -1110 0 1 {name=l25 lab=vbnc}
C {lab_pin.sym} 740 -1080 0 0 {name=l26 lab=vbnc}
C {lab_pin.sym} 780 -1050 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 780 -1080 0 1 {name=l28 lab=vss}
T {narrow, vbnc a cascode Vgs plus 0.11 V} 700 -1032 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -1080 0 0 {name=MSU l=5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 -1110 0 1 {name=l29 lab=vbp}
C {lab_pin.sym} 1120 -1080 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 1160 -1050 0 1 {name=l31 lab=vbnc}
C {lab_pin.sym} 1160 -1080 0 1 {name=l32 lab=vss}
T {start-up, Vgs near 0 once biased} 1080 -1032 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -860 0 0 {name=MBQ l=1.8u w=1.08u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -890 0 1 {name=l33 lab=vbpc}
C {lab_pin.sym} -20 -860 0 0 {name=l34 lab=ibias}
C {lab_pin.sym} 20 -830 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 -860 0 1 {name=l36 lab=vss}
T {1 unit, 0.125 uA for vbpc} -60 -812 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -860 0 0 {name=MPCD l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -830 0 1 {name=l37 lab=vbpc}
C {lab_pin.sym} 360 -860 0 0 {name=l38 lab=vbpc}
C {lab_pin.sym} 400 -890 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 400 -860 0 1 {name=l40 lab=vdd}
T {narrow, M7 and M8 keep 0.25 V} 320 -812 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -860 0 0 {name=MBD l=1.8u w=1.08u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -890 0 1 {name=l41 lab=nd}
C {lab_pin.sym} 740 -860 0 0 {name=l42 lab=ibias}
C {lab_pin.sym} 780 -830 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 780 -860 0 1 {name=l44 lab=vss}
T {1 unit, DAC reference 0.125 uA} 700 -812 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -860 0 0 {name=MBDC l=1.5u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 -890 0 1 {name=l45 lab=vbpd}
C {lab_pin.sym} 1120 -860 0 0 {name=l46 lab=vbnc}
C {lab_pin.sym} 1160 -830 0 1 {name=l47 lab=nd}
C {lab_pin.sym} 1160 -860 0 1 {name=l48 lab=vss}
T {cascode, Vds of MBD as the sinks} 1080 -812 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -640 0 0 {name=MDR l=10u w=4.0u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -610 0 1 {name=l49 lab=vbpd}
C {lab_pin.sym} -20 -640 0 0 {name=l50 lab=vbpd}
C {lab_pin.sym} 20 -670 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 -640 0 1 {name=l52 lab=vdd}
T {8 DAC units, I_u = ibias/64} -60 -592 0 0 0.15 0.15 {}
T {input pair and folding} -40 -610 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MT l=2.4u w=16.0u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -470 0 1 {name=l53 lab=tail}
C {lab_pin.sym} -20 -500 0 0 {name=l54 lab=vbp}
C {lab_pin.sym} 20 -530 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 20 -500 0 1 {name=l56 lab=vdd}
T {32 PMOS units, 4 uA} -60 -452 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -500 0 0 {name=M1 l=0.6u w=90u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -470 0 1 {name=l57 lab=folda}
C {lab_pin.sym} 360 -500 0 0 {name=l58 lab=inp}
C {lab_pin.sym} 400 -530 0 1 {name=l59 lab=tail}
C {lab_pin.sym} 400 -500 0 1 {name=l60 lab=tail}
T {gm/Id 29, gm 60 uS, 0.42 mV sigma} 320 -452 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -500 0 0 {name=M2 l=0.6u w=90u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -470 0 1 {name=l61 lab=foldb}
C {lab_pin.sym} 740 -500 0 0 {name=l62 lab=inn}
C {lab_pin.sym} 780 -530 0 1 {name=l63 lab=tail}
C {lab_pin.sym} 780 -500 0 1 {name=l64 lab=tail}
T {gm/Id 29, gm 60 uS, 0.42 mV sigma} 700 -452 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -280 0 0 {name=M3 l=1.8u w=27.0u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -310 0 1 {name=l65 lab=folda}
C {lab_pin.sym} -20 -280 0 0 {name=l66 lab=ibias}
C {lab_pin.sym} 20 -250 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 -280 0 1 {name=l68 lab=vss}
T {25 units, 3.3 uA, gm/Id 25, 1.1 mV sigma} -60 -232 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -280 0 0 {name=M4 l=1.8u w=27.0u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -310 0 1 {name=l69 lab=foldb}
C {lab_pin.sym} 360 -280 0 0 {name=l70 lab=ibias}
C {lab_pin.sym} 400 -250 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 400 -280 0 1 {name=l72 lab=vss}
T {25 units, 3.3 uA, gm/Id 25, 1.1 mV sigma} 320 -232 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -280 0 0 {name=M5 l=2.5u w=33u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -310 0 1 {name=l73 lab=x}
C {lab_pin.sym} 740 -280 0 0 {name=l74 lab=vbnc}
C {lab_pin.sym} 780 -250 0 1 {name=l75 lab=folda}
C {lab_pin.sym} 780 -280 0 1 {name=l76 lab=vss}
T {weak inversion, 0.8 uA, long for gm ro} 700 -232 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -280 0 0 {name=M6 l=2.5u w=33u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 -310 0 1 {name=l77 lab=out}
C {lab_pin.sym} 1120 -280 0 0 {name=l78 lab=g6}
C {lab_pin.sym} 1160 -250 0 1 {name=l79 lab=foldb}
C {lab_pin.sym} 1160 -280 0 1 {name=l80 lab=vss}
T {as M5, gate regulated by MA1 to MA4} 1080 -232 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M7 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l81 lab=pa}
C {lab_pin.sym} -20 -60 0 0 {name=l82 lab=x}
C {lab_pin.sym} 20 -90 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l84 lab=vdd}
T {gm/Id 10, 0.25 mV sigma} -60 -12 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -60 0 0 {name=M8 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l85 lab=pb}
C {lab_pin.sym} 360 -60 0 0 {name=l86 lab=x}
C {lab_pin.sym} 400 -90 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 400 -60 0 1 {name=l88 lab=vdd}
T {gm/Id 10, 0.25 mV sigma} 320 -12 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -60 0 0 {name=M9 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -30 0 1 {name=l89 lab=x}
C {lab_pin.sym} 740 -60 0 0 {name=l90 lab=vbpc}
C {lab_pin.sym} 780 -90 0 1 {name=l91 lab=pa}
C {lab_pin.sym} 780 -60 0 1 {name=l92 lab=vdd}
T {weak inversion, gm ro near 200} 700 -12 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -60 0 0 {name=M10 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 -30 0 1 {name=l93 lab=out}
C {lab_pin.sym} 1120 -60 0 0 {name=l94 lab=vbpc}
C {lab_pin.sym} 1160 -90 0 1 {name=l95 lab=pb}
C {lab_pin.sym} 1160 -60 0 1 {name=l96 lab=vdd}
T {weak inversion, gm ro near 200} 1080 -12 0 0 0.15 0.15 {}
T {output cascode regulation, holds foldb at folda} -40 1790 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1900 0 0 {name=MAT l=2.4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1930 0 1 {name=l97 lab=ta}
C {lab_pin.sym} -20 1900 0 0 {name=l98 lab=vbp}
C {lab_pin.sym} 20 1870 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 20 1900 0 1 {name=l100 lab=vdd}
T {1 unit, 0.125 uA} -60 1948 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 1900 0 0 {name=MA1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 1930 0 1 {name=l101 lab=na}
C {lab_pin.sym} 360 1900 0 0 {name=l102 lab=folda}
C {lab_pin.sym} 400 1870 0 1 {name=l103 lab=ta}
C {lab_pin.sym} 400 1900 0 1 {name=l104 lab=ta}
T {senses folda, gain near 30} 320 1948 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1900 0 0 {name=MA2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1930 0 1 {name=l105 lab=g6}
C {lab_pin.sym} 740 1900 0 0 {name=l106 lab=foldb}
C {lab_pin.sym} 780 1870 0 1 {name=l107 lab=ta}
C {lab_pin.sym} 780 1900 0 1 {name=l108 lab=ta}
T {senses foldb, inverting} 700 1948 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1900 0 0 {name=MA3 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1870 0 1 {name=l109 lab=na}
C {lab_pin.sym} 1120 1900 0 0 {name=l110 lab=na}
C {lab_pin.sym} 1160 1930 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1160 1900 0 1 {name=l112 lab=vss}
T {long for output resistance} 1080 1948 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2120 0 0 {name=MA4 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2090 0 1 {name=l113 lab=g6}
C {lab_pin.sym} -20 2120 0 0 {name=l114 lab=na}
C {lab_pin.sym} 20 2150 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 20 2120 0 1 {name=l116 lab=vss}
T {long for output resistance} -60 2168 0 0 0.15 0.15 {}
T {trim DAC, bit k steers 2^k units to foldb} -40 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MD0 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 280 0 1 {name=l117 lab=d0}
C {lab_pin.sym} -20 250 0 0 {name=l118 lab=vbpd}
C {lab_pin.sym} 20 220 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 20 250 0 1 {name=l120 lab=vdd}
T {1 units of I_u} -60 298 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 250 0 0 {name=MSA0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 280 0 1 {name=l121 lab=folda}
C {lab_pin.sym} 360 250 0 0 {name=l122 lab=t0}
C {lab_pin.sym} 400 220 0 1 {name=l123 lab=d0}
C {lab_pin.sym} 400 250 0 1 {name=l124 lab=vdd}
T {switch, carries 2^k I_u only} 320 298 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 250 0 0 {name=MSB0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 280 0 1 {name=l125 lab=foldb}
C {lab_pin.sym} 740 250 0 0 {name=l126 lab=t0b}
C {lab_pin.sym} 780 220 0 1 {name=l127 lab=d0}
C {lab_pin.sym} 780 250 0 1 {name=l128 lab=vdd}
T {switch, carries 2^k I_u only} 700 298 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 470 0 0 {name=MD1 l=10u w=1.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 500 0 1 {name=l129 lab=d1}
C {lab_pin.sym} -20 470 0 0 {name=l130 lab=vbpd}
C {lab_pin.sym} 20 440 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 20 470 0 1 {name=l132 lab=vdd}
T {2 units of I_u} -60 518 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 470 0 0 {name=MSA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 500 0 1 {name=l133 lab=folda}
C {lab_pin.sym} 360 470 0 0 {name=l134 lab=t1}
C {lab_pin.sym} 400 440 0 1 {name=l135 lab=d1}
C {lab_pin.sym} 400 470 0 1 {name=l136 lab=vdd}
T {switch, carries 2^k I_u only} 320 518 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 470 0 0 {name=MSB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 500 0 1 {name=l137 lab=foldb}
C {lab_pin.sym} 740 470 0 0 {name=l138 lab=t1b}
C {lab_pin.sym} 780 440 0 1 {name=l139 lab=d1}
C {lab_pin.sym} 780 470 0 1 {name=l140 lab=vdd}
T {switch, carries 2^k I_u only} 700 518 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 690 0 0 {name=MD2 l=10u w=2.0u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l141 lab=d2}
C {lab_pin.sym} -20 690 0 0 {name=l142 lab=vbpd}
C {lab_pin.sym} 20 660 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 20 690 0 1 {name=l144 lab=vdd}
T {4 units of I_u} -60 738 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 690 0 0 {name=MSA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 720 0 1 {name=l145 lab=folda}
C {lab_pin.sym} 360 690 0 0 {name=l146 lab=t2}
C {lab_pin.sym} 400 660 0 1 {name=l147 lab=d2}
C {lab_pin.sym} 400 690 0 1 {name=l148 lab=vdd}
T {switch, carries 2^k I_u only} 320 738 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 690 0 0 {name=MSB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 720 0 1 {name=l149 lab=foldb}
C {lab_pin.sym} 740 690 0 0 {name=l150 lab=t2b}
C {lab_pin.sym} 780 660 0 1 {name=l151 lab=d2}
C {lab_pin.sym} 780 690 0 1 {name=l152 lab=vdd}
T {switch, carries 2^k I_u only} 700 738 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 910 0 0 {name=MD3 l=10u w=4.0u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 940 0 1 {name=l153 lab=d3}
C {lab_pin.sym} -20 910 0 0 {name=l154 lab=vbpd}
C {lab_pin.sym} 20 880 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 20 910 0 1 {name=l156 lab=vdd}
T {8 units of I_u} -60 958 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 910 0 0 {name=MSA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 940 0 1 {name=l157 lab=folda}
C {lab_pin.sym} 360 910 0 0 {name=l158 lab=t3}
C {lab_pin.sym} 400 880 0 1 {name=l159 lab=d3}
C {lab_pin.sym} 400 910 0 1 {name=l160 lab=vdd}
T {switch, carries 2^k I_u only} 320 958 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 910 0 0 {name=MSB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 940 0 1 {name=l161 lab=foldb}
C {lab_pin.sym} 740 910 0 0 {name=l162 lab=t3b}
C {lab_pin.sym} 780 880 0 1 {name=l163 lab=d3}
C {lab_pin.sym} 780 910 0 1 {name=l164 lab=vdd}
T {switch, carries 2^k I_u only} 700 958 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1130 0 0 {name=MD4 l=10u w=8.0u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1160 0 1 {name=l165 lab=d4}
C {lab_pin.sym} -20 1130 0 0 {name=l166 lab=vbpd}
C {lab_pin.sym} 20 1100 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 20 1130 0 1 {name=l168 lab=vdd}
T {16 units of I_u} -60 1178 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 1130 0 0 {name=MSA4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 1160 0 1 {name=l169 lab=folda}
C {lab_pin.sym} 360 1130 0 0 {name=l170 lab=t4}
C {lab_pin.sym} 400 1100 0 1 {name=l171 lab=d4}
C {lab_pin.sym} 400 1130 0 1 {name=l172 lab=vdd}
T {switch, carries 2^k I_u only} 320 1178 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1130 0 0 {name=MSB4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1160 0 1 {name=l173 lab=foldb}
C {lab_pin.sym} 740 1130 0 0 {name=l174 lab=t4b}
C {lab_pin.sym} 780 1100 0 1 {name=l175 lab=d4}
C {lab_pin.sym} 780 1130 0 1 {name=l176 lab=vdd}
T {switch, carries 2^k I_u only} 700 1178 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1350 0 0 {name=MD5 l=10u w=16.0u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1380 0 1 {name=l177 lab=d5}
C {lab_pin.sym} -20 1350 0 0 {name=l178 lab=vbpd}
C {lab_pin.sym} 20 1320 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 20 1350 0 1 {name=l180 lab=vdd}
T {32 units of I_u} -60 1398 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 1350 0 0 {name=MSA5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 1380 0 1 {name=l181 lab=folda}
C {lab_pin.sym} 360 1350 0 0 {name=l182 lab=t5}
C {lab_pin.sym} 400 1320 0 1 {name=l183 lab=d5}
C {lab_pin.sym} 400 1350 0 1 {name=l184 lab=vdd}
T {switch, carries 2^k I_u only} 320 1398 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1350 0 0 {name=MSB5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1380 0 1 {name=l185 lab=foldb}
C {lab_pin.sym} 740 1350 0 0 {name=l186 lab=t5b}
C {lab_pin.sym} 780 1320 0 1 {name=l187 lab=d5}
C {lab_pin.sym} 780 1350 0 1 {name=l188 lab=vdd}
T {switch, carries 2^k I_u only} 700 1398 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1570 0 0 {name=MDH l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1600 0 1 {name=l189 lab=dh}
C {lab_pin.sym} -20 1570 0 0 {name=l190 lab=vbpd}
C {lab_pin.sym} 20 1540 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 20 1570 0 1 {name=l192 lab=vdd}
T {half step, one unit of I_u} -60 1618 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 1570 0 0 {name=MSH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 1600 0 1 {name=l193 lab=folda}
C {lab_pin.sym} 360 1570 0 0 {name=l194 lab=calb}
C {lab_pin.sym} 400 1540 0 1 {name=l195 lab=dh}
C {lab_pin.sym} 400 1570 0 1 {name=l196 lab=vdd}
T {on while cal, lowers out} 320 1618 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1570 0 0 {name=MSD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1600 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 740 1570 0 0 {name=l198 lab=cal}
C {lab_pin.sym} 780 1540 0 1 {name=l199 lab=dh}
C {lab_pin.sym} 780 1570 0 1 {name=l200 lab=vdd}
T {dumps the unit while cal is low} 700 1618 0 0 0.15 0.15 {}
T {complements} 1560 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 250 0 0 {name=MIN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 220 0 1 {name=l201 lab=t0b}
C {lab_pin.sym} 1580 250 0 0 {name=l202 lab=t0}
C {lab_pin.sym} 1620 280 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 1620 250 0 1 {name=l204 lab=vss}
T {minimum, static logic} 1540 298 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 250 0 0 {name=MIP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 280 0 1 {name=l205 lab=t0b}
C {lab_pin.sym} 1960 250 0 0 {name=l206 lab=t0}
C {lab_pin.sym} 2000 220 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 2000 250 0 1 {name=l208 lab=vdd}
T {minimum, static logic} 1920 298 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 470 0 0 {name=MIN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 440 0 1 {name=l209 lab=t1b}
C {lab_pin.sym} 1580 470 0 0 {name=l210 lab=t1}
C {lab_pin.sym} 1620 500 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 1620 470 0 1 {name=l212 lab=vss}
T {minimum, static logic} 1540 518 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 470 0 0 {name=MIP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 500 0 1 {name=l213 lab=t1b}
C {lab_pin.sym} 1960 470 0 0 {name=l214 lab=t1}
C {lab_pin.sym} 2000 440 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 2000 470 0 1 {name=l216 lab=vdd}
T {minimum, static logic} 1920 518 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 690 0 0 {name=MIN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 660 0 1 {name=l217 lab=t2b}
C {lab_pin.sym} 1580 690 0 0 {name=l218 lab=t2}
C {lab_pin.sym} 1620 720 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 1620 690 0 1 {name=l220 lab=vss}
T {minimum, static logic} 1540 738 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 690 0 0 {name=MIP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 720 0 1 {name=l221 lab=t2b}
C {lab_pin.sym} 1960 690 0 0 {name=l222 lab=t2}
C {lab_pin.sym} 2000 660 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 2000 690 0 1 {name=l224 lab=vdd}
T {minimum, static logic} 1920 738 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 910 0 0 {name=MIN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 880 0 1 {name=l225 lab=t3b}
C {lab_pin.sym} 1580 910 0 0 {name=l226 lab=t3}
C {lab_pin.sym} 1620 940 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 1620 910 0 1 {name=l228 lab=vss}
T {minimum, static logic} 1540 958 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 910 0 0 {name=MIP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 940 0 1 {name=l229 lab=t3b}
C {lab_pin.sym} 1960 910 0 0 {name=l230 lab=t3}
C {lab_pin.sym} 2000 880 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 2000 910 0 1 {name=l232 lab=vdd}
T {minimum, static logic} 1920 958 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1130 0 0 {name=MIN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1100 0 1 {name=l233 lab=t4b}
C {lab_pin.sym} 1580 1130 0 0 {name=l234 lab=t4}
C {lab_pin.sym} 1620 1160 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 1620 1130 0 1 {name=l236 lab=vss}
T {minimum, static logic} 1540 1178 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 1130 0 0 {name=MIP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 1160 0 1 {name=l237 lab=t4b}
C {lab_pin.sym} 1960 1130 0 0 {name=l238 lab=t4}
C {lab_pin.sym} 2000 1100 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 2000 1130 0 1 {name=l240 lab=vdd}
T {minimum, static logic} 1920 1178 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1350 0 0 {name=MIN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1320 0 1 {name=l241 lab=t5b}
C {lab_pin.sym} 1580 1350 0 0 {name=l242 lab=t5}
C {lab_pin.sym} 1620 1380 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 1620 1350 0 1 {name=l244 lab=vss}
T {minimum, static logic} 1540 1398 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 1350 0 0 {name=MIP5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 1380 0 1 {name=l245 lab=t5b}
C {lab_pin.sym} 1960 1350 0 0 {name=l246 lab=t5}
C {lab_pin.sym} 2000 1320 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 2000 1350 0 1 {name=l248 lab=vdd}
T {minimum, static logic} 1920 1398 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1570 0 0 {name=MIN6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1540 0 1 {name=l249 lab=calb}
C {lab_pin.sym} 1580 1570 0 0 {name=l250 lab=cal}
C {lab_pin.sym} 1620 1600 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 1620 1570 0 1 {name=l252 lab=vss}
T {minimum, static logic} 1540 1618 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 1570 0 0 {name=MIP6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 1600 0 1 {name=l253 lab=calb}
C {lab_pin.sym} 1960 1570 0 0 {name=l254 lab=cal}
C {lab_pin.sym} 2000 1540 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 2000 1570 0 1 {name=l256 lab=vdd}
T {minimum, static logic} 1920 1618 0 0 0.15 0.15 {}
T {Offset, input-referred sigma: pair 0.42 mV, sinks 1.1 mV, mirror 0.25 mV, about 1.2 mV in all.} 1600 -850 0 0 0.2 0.2 {}
T {The sinks run at gm/Id 25 so that they stay saturated at the 0.11 V fold level, and their area} 1600 -820 0 0 0.2 0.2 {}
T {carries most of the offset budget. The NMOS output conductance limits a plain cascode to about} 1600 -790 0 0 0.2 0.2 {}
T {60 dB, so MA1 to MA4 hold foldb on folda and lift the gain above 80 dB.} 1600 -760 0 0 0.2 0.2 {}
T {One code step is 2 I_u = 31 nA, 0.5 mV at gm 60 uS. A higher code raises out.} 1600 -700 0 0 0.2 0.2 {}
T {While cal is high, the half-step unit lowers out by half a step, so a search that clears} 1600 -670 0 0 0.2 0.2 {}
T {a bit on a high comparator ends within half a step of zero.} 1600 -640 0 0 0.2 0.2 {}
