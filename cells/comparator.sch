v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -620 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -590 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -560 0 0 {name=p3 lab=out}
C {ipin.sym} -600 -530 0 0 {name=p4 lab=ibias}
C {iopin.sym} -600 -500 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 -470 0 0 {name=p6 lab=vss}
T {0.5 pF on ibias, 20 times the rest of the node (26 fF), so a kick
from a decision is 20 times smaller; the size that fits over the bias
and input devices of the PMOS row} -700 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 230 0 0 {name=CB model=cap_cmim w=29.6u l=11.2u m=1 spiceprefix=X}
T {1/3 of the shared 1 uA, long for matching} 100 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MB0 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of MB0, 1/3 uA} 540 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 200 0 0 {name=MB1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {PMOS reference, 1/3 uA} 540 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -300 0 0 {name=MB2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {five fingers of MB2, 1.67 uA: four gave 91 ns of delay at slow_hot once drawn} 1640 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -300 0 0 {name=MT l=2u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 150 0 0 {name=l1 lab=ibias}
N -300 150 -200 150 {lab=ibias}
N -200 150 -40 150 {lab=ibias}
N -40 150 20 150 {lab=ibias}
N 20 150 400 150 {lab=ibias}
N 400 150 400 200 {lab=ibias}
N 400 200 420 200 {lab=ibias}
N -200 200 -200 150 {lab=ibias}
N -200 260 -200 300 {lab=vss}
N 20 170 20 150 {lab=ibias}
N -20 200 -40 200 {lab=ibias}
N -40 200 -40 150 {lab=ibias}
N 20 230 20 300 {lab=vss}
N 20 200 30 200 {lab=vss}
N 30 200 30 300 {lab=vss}
N 460 230 460 300 {lab=vss}
N 460 200 470 200 {lab=vss}
N 470 200 470 300 {lab=vss}
N 460 170 460 -200 {lab=pbias}
N 460 -200 460 -270 {lab=pbias}
N 420 -300 400 -300 {lab=pbias}
N 400 -300 400 -200 {lab=pbias}
N 400 -200 460 -200 {lab=pbias}
N 460 -330 460 -400 {lab=vdd}
N 460 -300 470 -300 {lab=vdd}
N 470 -300 470 -400 {lab=vdd}
N 460 -200 1500 -200 {lab=pbias}
N 1500 -200 1500 -300 {lab=pbias}
N 1500 -300 1520 -300 {lab=pbias}
C {lab_wire.sym} 700 -200 0 0 {name=l2 lab=pbias}
N 1560 -330 1560 -400 {lab=vdd}
N 1560 -300 1570 -300 {lab=vdd}
N 1570 -300 1570 -400 {lab=vdd}
N 1560 -270 1560 -160 {lab=tail}
T {weak inversion, 10 um2 for offset} 1100 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=M1 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matched to M1} 2180 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -100 0 0 {name=M2 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1020 -130 1020 -160 {lab=tail}
N 1020 -160 1560 -160 {lab=tail}
N 1560 -160 2100 -160 {lab=tail}
N 2100 -160 2100 -130 {lab=tail}
C {lab_wire.sym} 1300 -160 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 940 -100 0 0 {name=l4 lab=inp}
N 940 -100 980 -100 {lab=inp}
C {lab_pin.sym} 2020 -100 0 0 {name=l5 lab=inn}
N 2020 -100 2060 -100 {lab=inn}
N 1020 -100 1030 -100 {lab=vdd}
N 1030 -100 1030 -400 {lab=vdd}
N 2100 -100 2110 -100 {lab=vdd}
N 2110 -100 2110 -400 {lab=vdd}
T {diode load, 2 um2 fingers for matching} 1100 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M3 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cross, 1.4x diode sets hysteresis} 1460 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 200 0 0 {name=M4 l=2u w=2.8u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cross, matched to M4} 1820 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 200 0 0 {name=M5 l=2u w=2.8u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode load, 2 um2 fingers for matching} 2180 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 200 0 0 {name=M6 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 -70 1020 100 {lab=na}
N 1020 100 1020 170 {lab=na}
N 2100 -70 2100 60 {lab=nb}
N 2100 60 2100 170 {lab=nb}
N 980 200 960 200 {lab=na}
N 960 200 960 100 {lab=na}
N 960 100 1020 100 {lab=na}
N 1020 100 1380 100 {lab=na}
N 1380 100 1700 100 {lab=na}
N 1700 100 1700 200 {lab=na}
N 1380 170 1380 100 {lab=na}
C {lab_wire.sym} 1200 100 0 0 {name=l6 lab=na}
N 1340 200 1320 200 {lab=nb}
N 1320 200 1320 60 {lab=nb}
N 1320 60 1740 60 {lab=nb}
N 1740 60 2040 60 {lab=nb}
N 2040 60 2100 60 {lab=nb}
N 1740 170 1740 60 {lab=nb}
N 2060 200 2040 200 {lab=nb}
N 2040 200 2040 60 {lab=nb}
C {lab_wire.sym} 1560 60 0 0 {name=l7 lab=nb}
N 1020 230 1020 300 {lab=vss}
N 1020 200 1030 200 {lab=vss}
N 1030 200 1030 300 {lab=vss}
N 1380 230 1380 300 {lab=vss}
N 1380 200 1390 200 {lab=vss}
N 1390 200 1390 300 {lab=vss}
N 1740 230 1740 300 {lab=vss}
N 1740 200 1750 200 {lab=vss}
N 1750 200 1750 300 {lab=vss}
N 2100 230 2100 300 {lab=vss}
N 2100 200 2110 200 {lab=vss}
N 2110 200 2110 300 {lab=vss}
T {one finger of M6, half its current} 2540 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 200 0 0 {name=M7 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror diode} 2540 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 -300 0 0 {name=M8 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pull-up, copy of M8} 2900 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -300 0 0 {name=M9 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pull-down, one finger of M3} 2900 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=M10 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2100 60 2400 60 {lab=nb}
N 2400 60 2400 200 {lab=nb}
N 2400 200 2420 200 {lab=nb}
N 1700 100 2760 100 {lab=na}
N 2760 100 2760 200 {lab=na}
N 2760 200 2780 200 {lab=na}
N 2460 170 2460 -200 {lab=pm}
N 2460 -200 2460 -270 {lab=pm}
N 2420 -300 2400 -300 {lab=pm}
N 2400 -300 2400 -200 {lab=pm}
N 2400 -200 2460 -200 {lab=pm}
N 2460 -200 2760 -200 {lab=pm}
N 2760 -200 2760 -300 {lab=pm}
N 2760 -300 2780 -300 {lab=pm}
C {lab_wire.sym} 2600 -200 0 0 {name=l8 lab=pm}
N 2820 -270 2820 -50 {lab=o1}
N 2820 -50 2820 170 {lab=o1}
T {small, light load on o1} 3260 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3160 -300 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small, light load on o1} 3260 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 200 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives about 15 fF} 3580 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3480 -300 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives about 15 fF} 3580 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3480 200 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2820 -50 3120 -50 {lab=o1}
C {lab_wire.sym} 2960 -50 0 0 {name=l9 lab=o1}
N 3140 -300 3120 -300 {lab=o1}
N 3120 -300 3120 -50 {lab=o1}
N 3120 -50 3120 200 {lab=o1}
N 3120 200 3140 200 {lab=o1}
N 3180 -270 3180 -50 {lab=o2}
N 3180 -50 3180 170 {lab=o2}
N 3180 -50 3440 -50 {lab=o2}
C {lab_wire.sym} 3300 -50 0 0 {name=l10 lab=o2}
N 3460 -300 3440 -300 {lab=o2}
N 3440 -300 3440 -50 {lab=o2}
N 3440 -50 3440 200 {lab=o2}
N 3440 200 3460 200 {lab=o2}
N 3500 -270 3500 -50 {lab=out}
N 3500 -50 3500 170 {lab=out}
N 3500 -50 3600 -50 {lab=out}
C {lab_pin.sym} 3600 -50 0 1 {name=l11 lab=out}
N 2460 -330 2460 -400 {lab=vdd}
N 2460 -300 2470 -300 {lab=vdd}
N 2470 -300 2470 -400 {lab=vdd}
N 2820 -330 2820 -400 {lab=vdd}
N 2820 -300 2830 -300 {lab=vdd}
N 2830 -300 2830 -400 {lab=vdd}
N 3180 -330 3180 -400 {lab=vdd}
N 3180 -300 3190 -300 {lab=vdd}
N 3190 -300 3190 -400 {lab=vdd}
N 3500 -330 3500 -400 {lab=vdd}
N 3500 -300 3510 -300 {lab=vdd}
N 3510 -300 3510 -400 {lab=vdd}
N 2460 230 2460 300 {lab=vss}
N 2460 200 2470 200 {lab=vss}
N 2470 200 2470 300 {lab=vss}
N 2820 230 2820 300 {lab=vss}
N 2820 200 2830 200 {lab=vss}
N 2830 200 2830 300 {lab=vss}
N 3180 230 3180 300 {lab=vss}
N 3180 200 3190 200 {lab=vss}
N 3190 200 3190 300 {lab=vss}
N 3500 230 3500 300 {lab=vss}
N 3500 200 3510 200 {lab=vss}
N 3510 200 3510 300 {lab=vss}
N 380 -400 3510 -400 {lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=l12 lab=vdd}
N -300 300 3510 300 {lab=vss}
C {lab_pin.sym} -300 300 0 0 {name=l13 lab=vss}
T {bias from the shared ibias} -300 60 0 0 0.2 0.2 {}
T {PMOS input pair} 1480 -130 0 0 0.2 0.2 {}
T {diode loads with cross-coupled feedback} 1000 320 0 0 0.2 0.2 {}
T {push-pull output stage} 2440 -470 0 0 0.2 0.2 {}
T {output buffer} 3160 -470 0 0 0.2 0.2 {}
