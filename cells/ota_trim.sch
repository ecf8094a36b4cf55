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
T {bias} -340 -1480 0 0 0.3 0.3 {}
T {input pair and folding} 1920 -1480 0 0 0.3 0.3 {}
T {output cascode regulation, holds foldb at folda} 3020 -1480 0 0 0.3 0.3 {}
T {trim DAC, bit k steers 2^k units to foldb} 3720 -1480 0 0 0.3 0.3 {}
T {complements} 3720 -1450 0 0 0.3 0.3 {}
T {Offset, input-referred sigma: pair 0.42 mV, sinks 1.1 mV, mirror 0.25 mV, about 1.2 mV in all.} 1920 -840 0 0 0.2 0.2 {}
T {The sinks run at gm/Id 25 so that they stay saturated at the 0.11 V fold level, and their area} 1920 -810 0 0 0.2 0.2 {}
T {carries most of the offset budget. The NMOS output conductance limits a plain cascode to about} 1920 -780 0 0 0.2 0.2 {}
T {60 dB, so MA1 to MA4 hold foldb on folda and lift the gain above 80 dB.} 1920 -750 0 0 0.2 0.2 {}
T {One code step is 2 I_u = 31 nA, 0.5 mV at gm 60 uS. A higher code raises out.} 3680 -840 0 0 0.2 0.2 {}
T {While cal is high, the half-step unit lowers out by half a step, so a search that clears} 3680 -810 0 0 0.2 0.2 {}
T {a bit on a high comparator ends within half a step of zero.} 3680 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -1100 0 0 {name=MB l=1.8u w=8.64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ibias diode, 8 units of 1/8 uA} -60 -1140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -300 -1100 0 0 {name=CB model=cap_cmim w=36.0e-6 l=36.0e-6 m=1 spiceprefix=X}
T {1.9 pF bias decoupling, keeps switching kicks off the mirror gates} -460 -1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -1220 0 0 {name=MBC l=1.5u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wide-swing cascode, MB drain at fold level} -60 -1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -1100 0 0 {name=MBP l=1.8u w=4.32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4 units, 0.5 uA for vbp} 290 -1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -1220 0 0 {name=MBPC l=1.5u w=12.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode, Vds of MBP as the sinks} 290 -1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -1340 0 0 {name=MPB l=2.4u w=2.0u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4 PMOS units, vbp diode} 290 -1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -1340 0 0 {name=MPC l=2.4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1 unit, 0.125 uA into MNC} 840 -1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -1100 0 0 {name=MNC l=3.8u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {narrow, vbnc a cascode Vgs plus 0.11 V} 840 -1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 -1220 0 0 {name=MSU l=5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {start-up, Vgs near 0 once biased} 590 -1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 -1100 0 0 {name=MBQ l=1.8u w=1.08u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 unit, 0.125 uA for vbpc} 1190 -1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -1340 0 0 {name=MPCD l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {narrow, M7 and M8 keep 0.25 V} 1190 -1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -1100 0 0 {name=MBD l=1.8u w=1.08u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 unit, DAC reference 0.125 uA} 1540 -1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -1220 0 0 {name=MBDC l=1.5u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode, Vds of MBD as the sinks} 1540 -1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -1340 0 0 {name=MDR l=10u w=4.0u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {8 DAC units, I_u = ibias/64} 1540 -1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -1340 0 0 {name=MT l=2.4u w=16.0u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
T {32 PMOS units, 4 uA} 2340 -1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -1220 0 0 {name=M1 l=0.6u w=90u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gm/Id 29, gm 60 uS, 0.42 mV sigma} 2240 -1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -1220 0 0 {name=M2 l=0.6u w=90u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gm/Id 29, gm 60 uS, 0.42 mV sigma} 2440 -1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -980 0 0 {name=M3 l=1.8u w=27.0u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
T {25 units, 3.3 uA, gm/Id 25, 1.1 mV sigma} 2040 -1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -980 0 0 {name=M4 l=1.8u w=27.0u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
T {25 units, 3.3 uA, gm/Id 25, 1.1 mV sigma} 2740 -1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -1100 0 0 {name=M5 l=2.5u w=33u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak inversion, 0.8 uA, long for gm ro} 2040 -1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -1100 0 0 {name=M6 l=2.5u w=33u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M5, gate regulated by MA1 to MA4} 2740 -1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -1340 0 0 {name=M7 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gm/Id 10, 0.25 mV sigma} 2040 -1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -1340 0 0 {name=M8 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gm/Id 10, 0.25 mV sigma} 2740 -1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -1220 0 0 {name=M9 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak inversion, gm ro near 200} 2040 -1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -1220 0 0 {name=M10 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak inversion, gm ro near 200} 2740 -1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3250 -1340 0 0 {name=MAT l=2.4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1 unit, 0.125 uA} 3290 -1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -1220 0 0 {name=MA1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {senses folda, gain near 30} 3440 -1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -1220 0 0 {name=MA2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {senses foldb, inverting} 3140 -1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -1100 0 0 {name=MA3 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long for output resistance} 3440 -1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -1100 0 0 {name=MA4 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long for output resistance} 3140 -1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4130 -1340 0 0 {name=MD0 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1 units of I_u} 4170 -1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -1220 0 0 {name=MSA0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {switch, carries 2^k I_u only} 4240 -1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3960 -1220 0 0 {name=MSB0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {switch, carries 2^k I_u only} 4000 -1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4690 -1340 0 0 {name=MD1 l=10u w=1.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 units of I_u} 4730 -1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4760 -1220 0 0 {name=MSA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {switch, carries 2^k I_u only} 4800 -1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4520 -1220 0 0 {name=MSB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {switch, carries 2^k I_u only} 4560 -1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5250 -1340 0 0 {name=MD2 l=10u w=2.0u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4 units of I_u} 5290 -1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5320 -1220 0 0 {name=MSA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {switch, carries 2^k I_u only} 5360 -1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5080 -1220 0 0 {name=MSB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {switch, carries 2^k I_u only} 5120 -1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5810 -1340 0 0 {name=MD3 l=10u w=4.0u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {8 units of I_u} 5850 -1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5880 -1220 0 0 {name=MSA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {switch, carries 2^k I_u only} 5920 -1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5640 -1220 0 0 {name=MSB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {switch, carries 2^k I_u only} 5680 -1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6370 -1340 0 0 {name=MD4 l=10u w=8.0u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {16 units of I_u} 6410 -1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6440 -1220 0 0 {name=MSA4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {switch, carries 2^k I_u only} 6480 -1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6200 -1220 0 0 {name=MSB4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {switch, carries 2^k I_u only} 6240 -1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6930 -1340 0 0 {name=MD5 l=10u w=16.0u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
T {32 units of I_u} 6970 -1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 -1220 0 0 {name=MSA5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {switch, carries 2^k I_u only} 7040 -1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6760 -1220 0 0 {name=MSB5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {switch, carries 2^k I_u only} 6800 -1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7490 -1340 0 0 {name=MDH l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {half step, one unit of I_u} 7530 -1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7320 -1220 0 0 {name=MSH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {on while cal, lowers out} 7360 -1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7560 -1220 0 0 {name=MSD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dumps the unit while cal is low} 7600 -1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 -980 0 0 {name=MIN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum, static logic} 3840 -1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -1340 0 0 {name=MIP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, static logic} 3840 -1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4360 -980 0 0 {name=MIN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum, static logic} 4400 -1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4360 -1340 0 0 {name=MIP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, static logic} 4400 -1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4920 -980 0 0 {name=MIN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum, static logic} 4960 -1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4920 -1340 0 0 {name=MIP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, static logic} 4960 -1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5480 -980 0 0 {name=MIN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum, static logic} 5520 -1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5480 -1340 0 0 {name=MIP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, static logic} 5520 -1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6040 -980 0 0 {name=MIN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum, static logic} 6080 -1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6040 -1340 0 0 {name=MIP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, static logic} 6080 -1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6600 -980 0 0 {name=MIN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum, static logic} 6640 -1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6600 -1340 0 0 {name=MIP5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, static logic} 6640 -1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7160 -980 0 0 {name=MIN6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum, static logic} 7200 -1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7160 -1340 0 0 {name=MIP6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, static logic} 7200 -1380 0 0 0.15 0.15 {}
N -340 -1290 -300 -1290 {lab=ibias}
N -300 -1290 -80 -1290 {lab=ibias}
N -80 -1290 -80 -1250 {lab=ibias}
N -300 -1290 -300 -1160 {lab=ibias}
N -300 -1160 -300 -1130 {lab=ibias}
N -300 -1160 -140 -1160 {lab=ibias}
N -140 -1160 210 -1160 {lab=ibias}
N 210 -1160 510 -1160 {lab=ibias}
N 510 -1160 1110 -1160 {lab=ibias}
N 1110 -1160 1460 -1160 {lab=ibias}
N -120 -1100 -140 -1100 {lab=ibias}
N -140 -1100 -140 -1160 {lab=ibias}
N 230 -1100 210 -1100 {lab=ibias}
N 210 -1100 210 -1160 {lab=ibias}
N 1130 -1100 1110 -1100 {lab=ibias}
N 1110 -1100 1110 -1160 {lab=ibias}
N 1480 -1100 1460 -1100 {lab=ibias}
N 1460 -1100 1460 -1160 {lab=ibias}
N 530 -1220 510 -1220 {lab=ibias}
N 510 -1220 510 -1160 {lab=ibias}
N -80 -1190 -80 -1180 {lab=nb}
N -80 -1180 -80 -1130 {lab=nb}
N 270 -1190 270 -1180 {lab=np}
N 270 -1180 270 -1130 {lab=np}
N 1520 -1190 1520 -1180 {lab=nd}
N 1520 -1180 1520 -1130 {lab=nd}
N 270 -1310 270 -1300 {lab=vbp}
N 270 -1300 270 -1250 {lab=vbp}
N 230 -1340 210 -1340 {lab=vbp}
N 210 -1340 210 -1300 {lab=vbp}
N 210 -1300 270 -1300 {lab=vbp}
N 270 -1300 430 -1300 {lab=vbp}
N 430 -1300 570 -1300 {lab=vbp}
N 570 -1300 570 -1250 {lab=vbp}
N 570 -1300 760 -1300 {lab=vbp}
N 760 -1300 760 -1340 {lab=vbp}
N 760 -1340 780 -1340 {lab=vbp}
N 820 -1310 820 -1270 {lab=vbnc}
N 820 -1270 820 -1190 {lab=vbnc}
N 820 -1190 820 -1130 {lab=vbnc}
N 780 -1100 760 -1100 {lab=vbnc}
N 760 -1100 760 -1190 {lab=vbnc}
N 760 -1190 820 -1190 {lab=vbnc}
N 570 -1190 760 -1190 {lab=vbnc}
N -140 -1220 -120 -1220 {lab=vbnc}
N -140 -1220 -140 -1270 {lab=vbnc}
N -140 -1270 210 -1270 {lab=vbnc}
N 210 -1270 820 -1270 {lab=vbnc}
N 820 -1270 880 -1270 {lab=vbnc}
N 880 -1270 1460 -1270 {lab=vbnc}
N 1460 -1270 1460 -1220 {lab=vbnc}
N 1460 -1220 1480 -1220 {lab=vbnc}
N 230 -1220 210 -1220 {lab=vbnc}
N 210 -1220 210 -1270 {lab=vbnc}
N 1170 -1310 1170 -1300 {lab=vbpc}
N 1170 -1300 1170 -1230 {lab=vbpc}
N 1170 -1230 1170 -1130 {lab=vbpc}
N 1130 -1340 1110 -1340 {lab=vbpc}
N 1110 -1340 1110 -1300 {lab=vbpc}
N 1110 -1300 1170 -1300 {lab=vbpc}
N 1520 -1310 1520 -1300 {lab=vbpd}
N 1520 -1300 1520 -1280 {lab=vbpd}
N 1520 -1280 1520 -1250 {lab=vbpd}
N 1480 -1340 1460 -1340 {lab=vbpd}
N 1460 -1340 1460 -1300 {lab=vbpd}
N 1460 -1300 1520 -1300 {lab=vbpd}
N -80 -1070 -80 -1020 {lab=vss}
N -80 -1100 -70 -1100 {lab=vss}
N -70 -1100 -70 -1020 {lab=vss}
N 270 -1070 270 -1020 {lab=vss}
N 270 -1100 280 -1100 {lab=vss}
N 280 -1100 280 -1020 {lab=vss}
N 820 -1070 820 -1020 {lab=vss}
N 820 -1100 830 -1100 {lab=vss}
N 830 -1100 830 -1020 {lab=vss}
N 1170 -1070 1170 -1020 {lab=vss}
N 1170 -1100 1180 -1100 {lab=vss}
N 1180 -1100 1180 -1020 {lab=vss}
N 1520 -1070 1520 -1020 {lab=vss}
N 1520 -1100 1530 -1100 {lab=vss}
N 1530 -1100 1530 -1020 {lab=vss}
N -80 -1220 -70 -1220 {lab=vss}
N -70 -1220 -70 -1100 {lab=vss}
N 270 -1220 280 -1220 {lab=vss}
N 280 -1220 280 -1100 {lab=vss}
N 1520 -1220 1530 -1220 {lab=vss}
N 1530 -1220 1530 -1100 {lab=vss}
N 570 -1220 580 -1220 {lab=vss}
N 580 -1220 580 -1020 {lab=vss}
N -300 -1070 -300 -1020 {lab=vss}
N 270 -1370 270 -1420 {lab=vdd}
N 270 -1340 280 -1340 {lab=vdd}
N 280 -1340 280 -1420 {lab=vdd}
N 820 -1370 820 -1420 {lab=vdd}
N 820 -1340 830 -1340 {lab=vdd}
N 830 -1340 830 -1420 {lab=vdd}
N 1170 -1370 1170 -1420 {lab=vdd}
N 1170 -1340 1180 -1340 {lab=vdd}
N 1180 -1340 1180 -1420 {lab=vdd}
N 1520 -1370 1520 -1420 {lab=vdd}
N 1520 -1340 1530 -1340 {lab=vdd}
N 1530 -1340 1530 -1420 {lab=vdd}
N -340 -1420 270 -1420 {lab=vdd}
N 270 -1420 280 -1420 {lab=vdd}
N 280 -1420 820 -1420 {lab=vdd}
N 820 -1420 830 -1420 {lab=vdd}
N 830 -1420 1170 -1420 {lab=vdd}
N 1170 -1420 1180 -1420 {lab=vdd}
N 1180 -1420 1520 -1420 {lab=vdd}
N 1520 -1420 1530 -1420 {lab=vdd}
N -340 -1020 -300 -1020 {lab=vss}
N -300 -1020 -80 -1020 {lab=vss}
N -80 -1020 -70 -1020 {lab=vss}
N -70 -1020 270 -1020 {lab=vss}
N 270 -1020 280 -1020 {lab=vss}
N 280 -1020 580 -1020 {lab=vss}
N 580 -1020 820 -1020 {lab=vss}
N 820 -1020 830 -1020 {lab=vss}
N 830 -1020 1170 -1020 {lab=vss}
N 1170 -1020 1180 -1020 {lab=vss}
N 1180 -1020 1520 -1020 {lab=vss}
N 1520 -1020 1530 -1020 {lab=vss}
N 2280 -1340 2240 -1340 {lab=vbp}
N 2320 -1310 2320 -1270 {lab=tail}
N 2220 -1270 2230 -1270 {lab=tail}
N 2230 -1270 2260 -1270 {lab=tail}
N 2260 -1270 2320 -1270 {lab=tail}
N 2320 -1270 2420 -1270 {lab=tail}
N 2420 -1270 2430 -1270 {lab=tail}
N 2220 -1250 2220 -1270 {lab=tail}
N 2420 -1250 2420 -1270 {lab=tail}
N 2220 -1220 2230 -1220 {lab=tail}
N 2230 -1220 2230 -1270 {lab=tail}
N 2420 -1220 2430 -1220 {lab=tail}
N 2430 -1220 2430 -1270 {lab=tail}
N 2180 -1220 2140 -1220 {lab=inp}
N 2380 -1220 2350 -1220 {lab=inn}
N 2020 -1310 2020 -1280 {lab=pa}
N 2020 -1280 2020 -1250 {lab=pa}
N 2720 -1310 2720 -1280 {lab=pb}
N 2720 -1280 2720 -1250 {lab=pb}
N 2020 -1190 2020 -1160 {lab=x}
N 2020 -1160 2020 -1130 {lab=x}
N 1980 -1340 1960 -1340 {lab=x}
N 1960 -1340 1960 -1160 {lab=x}
N 1960 -1160 2020 -1160 {lab=x}
N 2020 -1160 2060 -1160 {lab=x}
N 2060 -1160 2060 -1290 {lab=x}
N 2060 -1290 2160 -1290 {lab=x}
N 2160 -1290 2660 -1290 {lab=x}
N 2660 -1290 2660 -1340 {lab=x}
N 2660 -1340 2680 -1340 {lab=x}
N 2720 -1190 2720 -1170 {lab=out}
N 2720 -1170 2720 -1130 {lab=out}
N 2720 -1170 2800 -1170 {lab=out}
N 2020 -1070 2020 -1020 {lab=folda}
N 2020 -1020 2020 -1010 {lab=folda}
N 2220 -1190 2220 -1020 {lab=folda}
N 2720 -1070 2720 -1060 {lab=foldb}
N 2720 -1060 2720 -1010 {lab=foldb}
N 2420 -1190 2420 -1060 {lab=foldb}
N 2420 -1060 2520 -1060 {lab=foldb}
N 2520 -1060 2720 -1060 {lab=foldb}
N 1980 -1220 1920 -1220 {lab=vbpc}
N 2680 -1220 2620 -1220 {lab=vbpc}
N 1980 -1100 1920 -1100 {lab=vbnc}
N 1980 -980 1920 -980 {lab=ibias}
N 2680 -980 2620 -980 {lab=ibias}
N 2020 -950 2020 -900 {lab=vss}
N 2020 -980 2030 -980 {lab=vss}
N 2030 -980 2030 -900 {lab=vss}
N 2720 -950 2720 -900 {lab=vss}
N 2720 -980 2730 -980 {lab=vss}
N 2730 -980 2730 -900 {lab=vss}
N 2020 -1100 2030 -1100 {lab=vss}
N 2030 -1100 2030 -980 {lab=vss}
N 2720 -1100 2730 -1100 {lab=vss}
N 2730 -1100 2730 -980 {lab=vss}
N 2320 -1370 2320 -1420 {lab=vdd}
N 2320 -1340 2330 -1340 {lab=vdd}
N 2330 -1340 2330 -1420 {lab=vdd}
N 2020 -1370 2020 -1420 {lab=vdd}
N 2020 -1340 2030 -1340 {lab=vdd}
N 2030 -1340 2030 -1420 {lab=vdd}
N 2720 -1370 2720 -1420 {lab=vdd}
N 2720 -1340 2730 -1340 {lab=vdd}
N 2730 -1340 2730 -1420 {lab=vdd}
N 2020 -1220 2030 -1220 {lab=vdd}
N 2030 -1220 2030 -1340 {lab=vdd}
N 2720 -1220 2730 -1220 {lab=vdd}
N 2730 -1220 2730 -1340 {lab=vdd}
N 1920 -1420 2020 -1420 {lab=vdd}
N 2020 -1420 2030 -1420 {lab=vdd}
N 2030 -1420 2320 -1420 {lab=vdd}
N 2320 -1420 2330 -1420 {lab=vdd}
N 2330 -1420 2720 -1420 {lab=vdd}
N 2720 -1420 2730 -1420 {lab=vdd}
N 1920 -900 2020 -900 {lab=vss}
N 2020 -900 2030 -900 {lab=vss}
N 2030 -900 2720 -900 {lab=vss}
N 2720 -900 2730 -900 {lab=vss}
N 3230 -1340 3190 -1340 {lab=vbp}
N 3270 -1310 3270 -1280 {lab=ta}
N 3120 -1280 3130 -1280 {lab=ta}
N 3130 -1280 3180 -1280 {lab=ta}
N 3180 -1280 3270 -1280 {lab=ta}
N 3270 -1280 3420 -1280 {lab=ta}
N 3420 -1280 3430 -1280 {lab=ta}
N 3420 -1250 3420 -1280 {lab=ta}
N 3120 -1250 3120 -1280 {lab=ta}
N 3420 -1220 3430 -1220 {lab=ta}
N 3430 -1220 3430 -1280 {lab=ta}
N 3120 -1220 3130 -1220 {lab=ta}
N 3130 -1220 3130 -1280 {lab=ta}
N 3420 -1190 3420 -1160 {lab=na}
N 3420 -1160 3420 -1140 {lab=na}
N 3420 -1140 3420 -1130 {lab=na}
N 3380 -1100 3360 -1100 {lab=na}
N 3360 -1100 3360 -1160 {lab=na}
N 3360 -1160 3420 -1160 {lab=na}
N 3080 -1100 3060 -1100 {lab=na}
N 3060 -1100 3060 -1040 {lab=na}
N 3060 -1040 3360 -1040 {lab=na}
N 3360 -1040 3360 -1100 {lab=na}
N 3120 -1190 3120 -1150 {lab=g6}
N 3120 -1150 3120 -1130 {lab=g6}
N 3120 -1150 2980 -1150 {lab=g6}
N 2980 -1150 2650 -1150 {lab=g6}
N 2650 -1150 2650 -1100 {lab=g6}
N 2650 -1100 2680 -1100 {lab=g6}
N 2720 -1060 3040 -1060 {lab=foldb}
N 3040 -1060 3040 -1220 {lab=foldb}
N 3040 -1220 3080 -1220 {lab=foldb}
N 2020 -1020 2080 -1020 {lab=folda}
N 2080 -1020 2220 -1020 {lab=folda}
N 2220 -1020 3340 -1020 {lab=folda}
N 3340 -1020 3340 -1220 {lab=folda}
N 3340 -1220 3380 -1220 {lab=folda}
N 3420 -1070 3420 -900 {lab=vss}
N 3420 -1100 3430 -1100 {lab=vss}
N 3430 -1100 3430 -900 {lab=vss}
N 3120 -1070 3120 -900 {lab=vss}
N 3120 -1100 3130 -1100 {lab=vss}
N 3130 -1100 3130 -900 {lab=vss}
N 3270 -1370 3270 -1420 {lab=vdd}
N 3270 -1340 3280 -1340 {lab=vdd}
N 3280 -1340 3280 -1420 {lab=vdd}
N 2730 -1420 3270 -1420 {lab=vdd}
N 3270 -1420 3280 -1420 {lab=vdd}
N 2730 -900 3120 -900 {lab=vss}
N 3120 -900 3130 -900 {lab=vss}
N 3130 -900 3420 -900 {lab=vss}
N 3420 -900 3430 -900 {lab=vss}
N 3820 -1310 3820 -1220 {lab=t0b}
N 3820 -1220 3820 -1010 {lab=t0b}
N 3820 -1220 3860 -1220 {lab=t0b}
N 3860 -1220 3940 -1220 {lab=t0b}
N 3780 -1340 3760 -1340 {lab=t0}
N 3760 -1340 3760 -1160 {lab=t0}
N 3760 -1160 3760 -980 {lab=t0}
N 3760 -980 3780 -980 {lab=t0}
N 3760 -1160 3720 -1160 {lab=t0}
N 4180 -1220 4140 -1220 {lab=t0}
N 4110 -1340 4070 -1340 {lab=vbpd}
N 4150 -1310 4150 -1280 {lab=d0}
N 3980 -1280 4060 -1280 {lab=d0}
N 4060 -1280 4150 -1280 {lab=d0}
N 4150 -1280 4220 -1280 {lab=d0}
N 4220 -1250 4220 -1280 {lab=d0}
N 3980 -1250 3980 -1280 {lab=d0}
N 4220 -1190 4220 -1130 {lab=folda}
N 3820 -1370 3820 -1420 {lab=vdd}
N 3820 -1340 3830 -1340 {lab=vdd}
N 3830 -1340 3830 -1420 {lab=vdd}
N 4150 -1370 4150 -1420 {lab=vdd}
N 4150 -1340 4160 -1340 {lab=vdd}
N 4160 -1340 4160 -1420 {lab=vdd}
N 4220 -1220 4230 -1220 {lab=vdd}
N 4230 -1220 4230 -1420 {lab=vdd}
N 3980 -1220 3990 -1220 {lab=vdd}
N 3990 -1220 3990 -1420 {lab=vdd}
N 3820 -950 3820 -900 {lab=vss}
N 3820 -980 3830 -980 {lab=vss}
N 3830 -980 3830 -900 {lab=vss}
N 3980 -1190 3980 -1100 {lab=foldb}
N 4380 -1310 4380 -1220 {lab=t1b}
N 4380 -1220 4380 -1010 {lab=t1b}
N 4380 -1220 4420 -1220 {lab=t1b}
N 4420 -1220 4500 -1220 {lab=t1b}
N 4340 -1340 4320 -1340 {lab=t1}
N 4320 -1340 4320 -1160 {lab=t1}
N 4320 -1160 4320 -980 {lab=t1}
N 4320 -980 4340 -980 {lab=t1}
N 4320 -1160 4280 -1160 {lab=t1}
N 4740 -1220 4700 -1220 {lab=t1}
N 4670 -1340 4630 -1340 {lab=vbpd}
N 4710 -1310 4710 -1280 {lab=d1}
N 4540 -1280 4620 -1280 {lab=d1}
N 4620 -1280 4710 -1280 {lab=d1}
N 4710 -1280 4780 -1280 {lab=d1}
N 4780 -1250 4780 -1280 {lab=d1}
N 4540 -1250 4540 -1280 {lab=d1}
N 4780 -1190 4780 -1130 {lab=folda}
N 4380 -1370 4380 -1420 {lab=vdd}
N 4380 -1340 4390 -1340 {lab=vdd}
N 4390 -1340 4390 -1420 {lab=vdd}
N 4710 -1370 4710 -1420 {lab=vdd}
N 4710 -1340 4720 -1340 {lab=vdd}
N 4720 -1340 4720 -1420 {lab=vdd}
N 4780 -1220 4790 -1220 {lab=vdd}
N 4790 -1220 4790 -1420 {lab=vdd}
N 4540 -1220 4550 -1220 {lab=vdd}
N 4550 -1220 4550 -1420 {lab=vdd}
N 4380 -950 4380 -900 {lab=vss}
N 4380 -980 4390 -980 {lab=vss}
N 4390 -980 4390 -900 {lab=vss}
N 4540 -1190 4540 -1100 {lab=foldb}
N 4940 -1310 4940 -1220 {lab=t2b}
N 4940 -1220 4940 -1010 {lab=t2b}
N 4940 -1220 4980 -1220 {lab=t2b}
N 4980 -1220 5060 -1220 {lab=t2b}
N 4900 -1340 4880 -1340 {lab=t2}
N 4880 -1340 4880 -1160 {lab=t2}
N 4880 -1160 4880 -980 {lab=t2}
N 4880 -980 4900 -980 {lab=t2}
N 4880 -1160 4840 -1160 {lab=t2}
N 5300 -1220 5260 -1220 {lab=t2}
N 5230 -1340 5190 -1340 {lab=vbpd}
N 5270 -1310 5270 -1280 {lab=d2}
N 5100 -1280 5180 -1280 {lab=d2}
N 5180 -1280 5270 -1280 {lab=d2}
N 5270 -1280 5340 -1280 {lab=d2}
N 5340 -1250 5340 -1280 {lab=d2}
N 5100 -1250 5100 -1280 {lab=d2}
N 5340 -1190 5340 -1130 {lab=folda}
N 4940 -1370 4940 -1420 {lab=vdd}
N 4940 -1340 4950 -1340 {lab=vdd}
N 4950 -1340 4950 -1420 {lab=vdd}
N 5270 -1370 5270 -1420 {lab=vdd}
N 5270 -1340 5280 -1340 {lab=vdd}
N 5280 -1340 5280 -1420 {lab=vdd}
N 5340 -1220 5350 -1220 {lab=vdd}
N 5350 -1220 5350 -1420 {lab=vdd}
N 5100 -1220 5110 -1220 {lab=vdd}
N 5110 -1220 5110 -1420 {lab=vdd}
N 4940 -950 4940 -900 {lab=vss}
N 4940 -980 4950 -980 {lab=vss}
N 4950 -980 4950 -900 {lab=vss}
N 5100 -1190 5100 -1100 {lab=foldb}
N 5500 -1310 5500 -1220 {lab=t3b}
N 5500 -1220 5500 -1010 {lab=t3b}
N 5500 -1220 5540 -1220 {lab=t3b}
N 5540 -1220 5620 -1220 {lab=t3b}
N 5460 -1340 5440 -1340 {lab=t3}
N 5440 -1340 5440 -1160 {lab=t3}
N 5440 -1160 5440 -980 {lab=t3}
N 5440 -980 5460 -980 {lab=t3}
N 5440 -1160 5400 -1160 {lab=t3}
N 5860 -1220 5820 -1220 {lab=t3}
N 5790 -1340 5750 -1340 {lab=vbpd}
N 5830 -1310 5830 -1280 {lab=d3}
N 5660 -1280 5740 -1280 {lab=d3}
N 5740 -1280 5830 -1280 {lab=d3}
N 5830 -1280 5900 -1280 {lab=d3}
N 5900 -1250 5900 -1280 {lab=d3}
N 5660 -1250 5660 -1280 {lab=d3}
N 5900 -1190 5900 -1130 {lab=folda}
N 5500 -1370 5500 -1420 {lab=vdd}
N 5500 -1340 5510 -1340 {lab=vdd}
N 5510 -1340 5510 -1420 {lab=vdd}
N 5830 -1370 5830 -1420 {lab=vdd}
N 5830 -1340 5840 -1340 {lab=vdd}
N 5840 -1340 5840 -1420 {lab=vdd}
N 5900 -1220 5910 -1220 {lab=vdd}
N 5910 -1220 5910 -1420 {lab=vdd}
N 5660 -1220 5670 -1220 {lab=vdd}
N 5670 -1220 5670 -1420 {lab=vdd}
N 5500 -950 5500 -900 {lab=vss}
N 5500 -980 5510 -980 {lab=vss}
N 5510 -980 5510 -900 {lab=vss}
N 5660 -1190 5660 -1100 {lab=foldb}
N 6060 -1310 6060 -1220 {lab=t4b}
N 6060 -1220 6060 -1010 {lab=t4b}
N 6060 -1220 6100 -1220 {lab=t4b}
N 6100 -1220 6180 -1220 {lab=t4b}
N 6020 -1340 6000 -1340 {lab=t4}
N 6000 -1340 6000 -1160 {lab=t4}
N 6000 -1160 6000 -980 {lab=t4}
N 6000 -980 6020 -980 {lab=t4}
N 6000 -1160 5960 -1160 {lab=t4}
N 6420 -1220 6380 -1220 {lab=t4}
N 6350 -1340 6310 -1340 {lab=vbpd}
N 6390 -1310 6390 -1280 {lab=d4}
N 6220 -1280 6300 -1280 {lab=d4}
N 6300 -1280 6390 -1280 {lab=d4}
N 6390 -1280 6460 -1280 {lab=d4}
N 6460 -1250 6460 -1280 {lab=d4}
N 6220 -1250 6220 -1280 {lab=d4}
N 6460 -1190 6460 -1130 {lab=folda}
N 6060 -1370 6060 -1420 {lab=vdd}
N 6060 -1340 6070 -1340 {lab=vdd}
N 6070 -1340 6070 -1420 {lab=vdd}
N 6390 -1370 6390 -1420 {lab=vdd}
N 6390 -1340 6400 -1340 {lab=vdd}
N 6400 -1340 6400 -1420 {lab=vdd}
N 6460 -1220 6470 -1220 {lab=vdd}
N 6470 -1220 6470 -1420 {lab=vdd}
N 6220 -1220 6230 -1220 {lab=vdd}
N 6230 -1220 6230 -1420 {lab=vdd}
N 6060 -950 6060 -900 {lab=vss}
N 6060 -980 6070 -980 {lab=vss}
N 6070 -980 6070 -900 {lab=vss}
N 6220 -1190 6220 -1100 {lab=foldb}
N 6620 -1310 6620 -1220 {lab=t5b}
N 6620 -1220 6620 -1010 {lab=t5b}
N 6620 -1220 6660 -1220 {lab=t5b}
N 6660 -1220 6740 -1220 {lab=t5b}
N 6580 -1340 6560 -1340 {lab=t5}
N 6560 -1340 6560 -1160 {lab=t5}
N 6560 -1160 6560 -980 {lab=t5}
N 6560 -980 6580 -980 {lab=t5}
N 6560 -1160 6520 -1160 {lab=t5}
N 6980 -1220 6940 -1220 {lab=t5}
N 6910 -1340 6870 -1340 {lab=vbpd}
N 6950 -1310 6950 -1280 {lab=d5}
N 6780 -1280 6860 -1280 {lab=d5}
N 6860 -1280 6950 -1280 {lab=d5}
N 6950 -1280 7020 -1280 {lab=d5}
N 7020 -1250 7020 -1280 {lab=d5}
N 6780 -1250 6780 -1280 {lab=d5}
N 7020 -1190 7020 -1130 {lab=folda}
N 6620 -1370 6620 -1420 {lab=vdd}
N 6620 -1340 6630 -1340 {lab=vdd}
N 6630 -1340 6630 -1420 {lab=vdd}
N 6950 -1370 6950 -1420 {lab=vdd}
N 6950 -1340 6960 -1340 {lab=vdd}
N 6960 -1340 6960 -1420 {lab=vdd}
N 7020 -1220 7030 -1220 {lab=vdd}
N 7030 -1220 7030 -1420 {lab=vdd}
N 6780 -1220 6790 -1220 {lab=vdd}
N 6790 -1220 6790 -1420 {lab=vdd}
N 6620 -950 6620 -900 {lab=vss}
N 6620 -980 6630 -980 {lab=vss}
N 6630 -980 6630 -900 {lab=vss}
N 6780 -1190 6780 -1100 {lab=foldb}
N 7180 -1310 7180 -1220 {lab=calb}
N 7180 -1220 7180 -1010 {lab=calb}
N 7180 -1220 7220 -1220 {lab=calb}
N 7220 -1220 7300 -1220 {lab=calb}
N 7140 -1340 7120 -1340 {lab=cal}
N 7120 -1340 7120 -1160 {lab=cal}
N 7120 -1160 7120 -980 {lab=cal}
N 7120 -980 7140 -980 {lab=cal}
N 7120 -1160 7080 -1160 {lab=cal}
N 7540 -1220 7500 -1220 {lab=cal}
N 7470 -1340 7430 -1340 {lab=vbpd}
N 7510 -1310 7510 -1280 {lab=dh}
N 7340 -1280 7420 -1280 {lab=dh}
N 7420 -1280 7510 -1280 {lab=dh}
N 7510 -1280 7580 -1280 {lab=dh}
N 7580 -1250 7580 -1280 {lab=dh}
N 7340 -1250 7340 -1280 {lab=dh}
N 7580 -1190 7580 -900 {lab=vss}
N 7180 -1370 7180 -1420 {lab=vdd}
N 7180 -1340 7190 -1340 {lab=vdd}
N 7190 -1340 7190 -1420 {lab=vdd}
N 7510 -1370 7510 -1420 {lab=vdd}
N 7510 -1340 7520 -1340 {lab=vdd}
N 7520 -1340 7520 -1420 {lab=vdd}
N 7580 -1220 7590 -1220 {lab=vdd}
N 7590 -1220 7590 -1420 {lab=vdd}
N 7340 -1220 7350 -1220 {lab=vdd}
N 7350 -1220 7350 -1420 {lab=vdd}
N 7180 -950 7180 -900 {lab=vss}
N 7180 -980 7190 -980 {lab=vss}
N 7190 -980 7190 -900 {lab=vss}
N 7340 -1190 7340 -1130 {lab=folda}
N 3680 -1130 4220 -1130 {lab=folda}
N 4220 -1130 4780 -1130 {lab=folda}
N 4780 -1130 5340 -1130 {lab=folda}
N 5340 -1130 5900 -1130 {lab=folda}
N 5900 -1130 6460 -1130 {lab=folda}
N 6460 -1130 7020 -1130 {lab=folda}
N 7020 -1130 7340 -1130 {lab=folda}
N 3680 -1100 3980 -1100 {lab=foldb}
N 3980 -1100 4540 -1100 {lab=foldb}
N 4540 -1100 5100 -1100 {lab=foldb}
N 5100 -1100 5660 -1100 {lab=foldb}
N 5660 -1100 6220 -1100 {lab=foldb}
N 6220 -1100 6780 -1100 {lab=foldb}
N 3680 -1420 3820 -1420 {lab=vdd}
N 3820 -1420 3830 -1420 {lab=vdd}
N 3830 -1420 3990 -1420 {lab=vdd}
N 3990 -1420 4150 -1420 {lab=vdd}
N 4150 -1420 4160 -1420 {lab=vdd}
N 4160 -1420 4230 -1420 {lab=vdd}
N 4230 -1420 4380 -1420 {lab=vdd}
N 4380 -1420 4390 -1420 {lab=vdd}
N 4390 -1420 4550 -1420 {lab=vdd}
N 4550 -1420 4710 -1420 {lab=vdd}
N 4710 -1420 4720 -1420 {lab=vdd}
N 4720 -1420 4790 -1420 {lab=vdd}
N 4790 -1420 4940 -1420 {lab=vdd}
N 4940 -1420 4950 -1420 {lab=vdd}
N 4950 -1420 5110 -1420 {lab=vdd}
N 5110 -1420 5270 -1420 {lab=vdd}
N 5270 -1420 5280 -1420 {lab=vdd}
N 5280 -1420 5350 -1420 {lab=vdd}
N 5350 -1420 5500 -1420 {lab=vdd}
N 5500 -1420 5510 -1420 {lab=vdd}
N 5510 -1420 5670 -1420 {lab=vdd}
N 5670 -1420 5830 -1420 {lab=vdd}
N 5830 -1420 5840 -1420 {lab=vdd}
N 5840 -1420 5910 -1420 {lab=vdd}
N 5910 -1420 6060 -1420 {lab=vdd}
N 6060 -1420 6070 -1420 {lab=vdd}
N 6070 -1420 6230 -1420 {lab=vdd}
N 6230 -1420 6390 -1420 {lab=vdd}
N 6390 -1420 6400 -1420 {lab=vdd}
N 6400 -1420 6470 -1420 {lab=vdd}
N 6470 -1420 6620 -1420 {lab=vdd}
N 6620 -1420 6630 -1420 {lab=vdd}
N 6630 -1420 6790 -1420 {lab=vdd}
N 6790 -1420 6950 -1420 {lab=vdd}
N 6950 -1420 6960 -1420 {lab=vdd}
N 6960 -1420 7030 -1420 {lab=vdd}
N 7030 -1420 7180 -1420 {lab=vdd}
N 7180 -1420 7190 -1420 {lab=vdd}
N 7190 -1420 7350 -1420 {lab=vdd}
N 7350 -1420 7510 -1420 {lab=vdd}
N 7510 -1420 7520 -1420 {lab=vdd}
N 7520 -1420 7590 -1420 {lab=vdd}
N 3680 -900 3820 -900 {lab=vss}
N 3820 -900 3830 -900 {lab=vss}
N 3830 -900 4380 -900 {lab=vss}
N 4380 -900 4390 -900 {lab=vss}
N 4390 -900 4940 -900 {lab=vss}
N 4940 -900 4950 -900 {lab=vss}
N 4950 -900 5500 -900 {lab=vss}
N 5500 -900 5510 -900 {lab=vss}
N 5510 -900 6060 -900 {lab=vss}
N 6060 -900 6070 -900 {lab=vss}
N 6070 -900 6620 -900 {lab=vss}
N 6620 -900 6630 -900 {lab=vss}
N 6630 -900 7180 -900 {lab=vss}
N 7180 -900 7190 -900 {lab=vss}
N 7190 -900 7580 -900 {lab=vss}
C {lab_pin.sym} -340 -1290 0 0 {name=l1 lab=ibias}
C {lab_wire.sym} -80 -1180 0 0 {name=l2 lab=nb}
C {lab_wire.sym} 270 -1180 0 0 {name=l3 lab=np}
C {lab_wire.sym} 1520 -1180 0 0 {name=l4 lab=nd}
C {lab_wire.sym} 430 -1300 0 0 {name=l5 lab=vbp}
C {lab_wire.sym} 880 -1270 0 0 {name=l6 lab=vbnc}
C {lab_wire.sym} 1170 -1230 0 0 {name=l7 lab=vbpc}
C {lab_wire.sym} 1520 -1280 0 0 {name=l8 lab=vbpd}
C {lab_pin.sym} -340 -1420 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -340 -1020 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 2240 -1340 0 0 {name=l11 lab=vbp}
C {lab_wire.sym} 2260 -1270 0 0 {name=l12 lab=tail}
C {lab_pin.sym} 2140 -1220 0 0 {name=l13 lab=inp}
C {lab_pin.sym} 2350 -1220 0 0 {name=l14 lab=inn}
C {lab_wire.sym} 2020 -1280 0 0 {name=l15 lab=pa}
C {lab_wire.sym} 2720 -1280 0 0 {name=l16 lab=pb}
C {lab_wire.sym} 2160 -1290 0 0 {name=l17 lab=x}
C {lab_pin.sym} 2800 -1170 0 1 {name=l18 lab=out}
C {lab_wire.sym} 2080 -1020 0 0 {name=l19 lab=folda}
C {lab_wire.sym} 2520 -1060 0 0 {name=l20 lab=foldb}
C {lab_pin.sym} 1920 -1220 0 0 {name=l21 lab=vbpc}
C {lab_pin.sym} 2620 -1220 0 0 {name=l22 lab=vbpc}
C {lab_pin.sym} 1920 -1100 0 0 {name=l23 lab=vbnc}
C {lab_pin.sym} 1920 -980 0 0 {name=l24 lab=ibias}
C {lab_pin.sym} 2620 -980 0 0 {name=l25 lab=ibias}
C {lab_pin.sym} 1920 -1420 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1920 -900 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 3190 -1340 0 0 {name=l28 lab=vbp}
C {lab_wire.sym} 3180 -1280 0 0 {name=l29 lab=ta}
C {lab_wire.sym} 3420 -1140 0 0 {name=l30 lab=na}
C {lab_wire.sym} 2980 -1150 0 0 {name=l31 lab=g6}
C {lab_wire.sym} 3860 -1220 0 0 {name=l32 lab=t0b}
C {lab_pin.sym} 3720 -1160 0 0 {name=l33 lab=t0}
C {lab_pin.sym} 4140 -1220 0 0 {name=l34 lab=t0}
C {lab_pin.sym} 4070 -1340 0 0 {name=l35 lab=vbpd}
C {lab_wire.sym} 4060 -1280 0 0 {name=l36 lab=d0}
C {lab_wire.sym} 4420 -1220 0 0 {name=l37 lab=t1b}
C {lab_pin.sym} 4280 -1160 0 0 {name=l38 lab=t1}
C {lab_pin.sym} 4700 -1220 0 0 {name=l39 lab=t1}
C {lab_pin.sym} 4630 -1340 0 0 {name=l40 lab=vbpd}
C {lab_wire.sym} 4620 -1280 0 0 {name=l41 lab=d1}
C {lab_wire.sym} 4980 -1220 0 0 {name=l42 lab=t2b}
C {lab_pin.sym} 4840 -1160 0 0 {name=l43 lab=t2}
C {lab_pin.sym} 5260 -1220 0 0 {name=l44 lab=t2}
C {lab_pin.sym} 5190 -1340 0 0 {name=l45 lab=vbpd}
C {lab_wire.sym} 5180 -1280 0 0 {name=l46 lab=d2}
C {lab_wire.sym} 5540 -1220 0 0 {name=l47 lab=t3b}
C {lab_pin.sym} 5400 -1160 0 0 {name=l48 lab=t3}
C {lab_pin.sym} 5820 -1220 0 0 {name=l49 lab=t3}
C {lab_pin.sym} 5750 -1340 0 0 {name=l50 lab=vbpd}
C {lab_wire.sym} 5740 -1280 0 0 {name=l51 lab=d3}
C {lab_wire.sym} 6100 -1220 0 0 {name=l52 lab=t4b}
C {lab_pin.sym} 5960 -1160 0 0 {name=l53 lab=t4}
C {lab_pin.sym} 6380 -1220 0 0 {name=l54 lab=t4}
C {lab_pin.sym} 6310 -1340 0 0 {name=l55 lab=vbpd}
C {lab_wire.sym} 6300 -1280 0 0 {name=l56 lab=d4}
C {lab_wire.sym} 6660 -1220 0 0 {name=l57 lab=t5b}
C {lab_pin.sym} 6520 -1160 0 0 {name=l58 lab=t5}
C {lab_pin.sym} 6940 -1220 0 0 {name=l59 lab=t5}
C {lab_pin.sym} 6870 -1340 0 0 {name=l60 lab=vbpd}
C {lab_wire.sym} 6860 -1280 0 0 {name=l61 lab=d5}
C {lab_wire.sym} 7220 -1220 0 0 {name=l62 lab=calb}
C {lab_pin.sym} 7080 -1160 0 0 {name=l63 lab=cal}
C {lab_pin.sym} 7500 -1220 0 0 {name=l64 lab=cal}
C {lab_pin.sym} 7430 -1340 0 0 {name=l65 lab=vbpd}
C {lab_wire.sym} 7420 -1280 0 0 {name=l66 lab=dh}
C {lab_pin.sym} 3680 -1130 0 0 {name=l67 lab=folda}
C {lab_pin.sym} 3680 -1100 0 0 {name=l68 lab=foldb}
C {lab_pin.sym} 3680 -1420 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 3680 -900 0 0 {name=l70 lab=vss}
