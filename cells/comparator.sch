v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -1170 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -1140 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -1110 0 0 {name=p3 lab=out}
C {ipin.sym} -600 -1080 0 0 {name=p4 lab=ibias}
C {iopin.sym} -600 -1050 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 -1020 0 0 {name=p6 lab=vss}
T {bias from the shared ibias} 0 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -800 0 0 {name=MB0 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -830 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 -800 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -770 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -800 0 1 {name=l4 lab=vss}
T {1/3 of the shared 1 uA, long for matching} 80 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -800 0 0 {name=MB1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -830 0 1 {name=l5 lab=pbias}
C {lab_pin.sym} 520 -800 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 560 -770 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 560 -800 0 1 {name=l8 lab=vss}
T {copy of MB0, 1/3 uA} 620 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -800 0 0 {name=MB2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -830 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1060 -800 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 1100 -770 0 1 {name=l11 lab=pbias}
C {lab_pin.sym} 1100 -800 0 1 {name=l12 lab=vdd}
T {PMOS reference, 1/3 uA} 1160 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -800 0 0 {name=MT l=2u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 -830 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1600 -800 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 1640 -770 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 1640 -800 0 1 {name=l16 lab=vdd}
T {five fingers of MB2, 1.67 uA: four gave 91 ns of delay at slow_hot once drawn} 1700 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 -800 0 0 {name=CB model=cap_cmim w=29.6u l=11.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -830 0 1 {name=l73 lab=ibias}
C {lab_pin.sym} 2200 -770 0 1 {name=l74 lab=vss}
T {0.5 pF on ibias, 20 times the rest of the node (26 fF), so a kick
from a decision is 20 times smaller; the size that fits over the bias
and input devices of the PMOS row} 2260 -830 0 0 0.2 0.2 {}
T {PMOS input pair} 0 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=M1 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l17 lab=tail}
C {lab_pin.sym} -20 -500 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 20 -470 0 1 {name=l19 lab=na}
C {lab_pin.sym} 20 -500 0 1 {name=l20 lab=vdd}
T {weak inversion, 10 um2 for offset} 80 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -500 0 0 {name=M2 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 -530 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 520 -500 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 560 -470 0 1 {name=l23 lab=nb}
C {lab_pin.sym} 560 -500 0 1 {name=l24 lab=vdd}
T {matched to M1} 620 -510 0 0 0.2 0.2 {}
T {diode loads with cross-coupled feedback} 0 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M3 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l25 lab=na}
C {lab_pin.sym} -20 -200 0 0 {name=l26 lab=na}
C {lab_pin.sym} 20 -170 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=l28 lab=vss}
T {diode load, 2 um2 fingers for matching} 80 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -200 0 0 {name=M4 l=2u w=2.8u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -230 0 1 {name=l29 lab=na}
C {lab_pin.sym} 520 -200 0 0 {name=l30 lab=nb}
C {lab_pin.sym} 560 -170 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 560 -200 0 1 {name=l32 lab=vss}
T {cross, 1.4x diode sets hysteresis} 620 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -200 0 0 {name=M5 l=2u w=2.8u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -230 0 1 {name=l33 lab=nb}
C {lab_pin.sym} 1060 -200 0 0 {name=l34 lab=na}
C {lab_pin.sym} 1100 -170 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1100 -200 0 1 {name=l36 lab=vss}
T {cross, matched to M4} 1160 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -200 0 0 {name=M6 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 -230 0 1 {name=l37 lab=nb}
C {lab_pin.sym} 1600 -200 0 0 {name=l38 lab=nb}
C {lab_pin.sym} 1640 -170 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1640 -200 0 1 {name=l40 lab=vss}
T {diode load, 2 um2 fingers for matching} 1700 -210 0 0 0.2 0.2 {}
T {push-pull output stage} 0 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M7 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l41 lab=pm}
C {lab_pin.sym} -20 100 0 0 {name=l42 lab=nb}
C {lab_pin.sym} 20 130 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l44 lab=vss}
T {one finger of M6, half its current} 80 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 100 0 0 {name=M8 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 70 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 520 100 0 0 {name=l46 lab=pm}
C {lab_pin.sym} 560 130 0 1 {name=l47 lab=pm}
C {lab_pin.sym} 560 100 0 1 {name=l48 lab=vdd}
T {mirror diode} 620 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 100 0 0 {name=M9 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 70 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1060 100 0 0 {name=l50 lab=pm}
C {lab_pin.sym} 1100 130 0 1 {name=l51 lab=o1}
C {lab_pin.sym} 1100 100 0 1 {name=l52 lab=vdd}
T {pull-up, copy of M8} 1160 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 100 0 0 {name=M10 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 70 0 1 {name=l53 lab=o1}
C {lab_pin.sym} 1600 100 0 0 {name=l54 lab=na}
C {lab_pin.sym} 1640 130 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1640 100 0 1 {name=l56 lab=vss}
T {pull-down, one finger of M3} 1700 90 0 0 0.2 0.2 {}
T {output buffer} 0 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l58 lab=o1}
C {lab_pin.sym} 20 430 0 1 {name=l59 lab=o2}
C {lab_pin.sym} 20 400 0 1 {name=l60 lab=vdd}
T {small, light load on o1} 80 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l61 lab=o2}
C {lab_pin.sym} -20 600 0 0 {name=l62 lab=o1}
C {lab_pin.sym} 20 630 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l64 lab=vss}
T {small, light load on o1} 80 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 400 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 370 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 520 400 0 0 {name=l66 lab=o2}
C {lab_pin.sym} 560 430 0 1 {name=l67 lab=out}
C {lab_pin.sym} 560 400 0 1 {name=l68 lab=vdd}
T {drives about 15 fF} 620 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 600 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 570 0 1 {name=l69 lab=out}
C {lab_pin.sym} 520 600 0 0 {name=l70 lab=o2}
C {lab_pin.sym} 560 630 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 560 600 0 1 {name=l72 lab=vss}
T {drives about 15 fF} 620 590 0 0 0.2 0.2 {}
