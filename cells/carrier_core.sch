v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -240 -1420 0 0 {name=p1 lab=tri}
C {opin.sym} -240 -1390 0 0 {name=p2 lab=vth}
C {ipin.sym} -240 -1360 0 0 {name=p3 lab=dir}
C {ipin.sym} -240 -1330 0 0 {name=p4 lab=cal}
C {ipin.sym} -240 -1300 0 0 {name=p5 lab=ibias}
C {ipin.sym} -240 -1270 0 0 {name=p6 lab=vhi}
C {ipin.sym} -240 -1240 0 0 {name=p7 lab=vmid}
C {ipin.sym} -240 -1210 0 0 {name=p8 lab=vlo}
C {iopin.sym} -240 -1180 0 0 {name=p9 lab=vdd}
C {iopin.sym} -240 -1150 0 0 {name=p10 lab=vss}
T {reference and sink mirrors} -260 -1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -740 0 0 {name=MN0 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bottom of self-cascode, long for matching} 170 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -860 0 0 {name=MN1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {top, 16x W/L keeps it saturated} 170 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -740 0 0 {name=MN2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of MN0, 1 uA sink} 880 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -860 0 0 {name=MN3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of MN1, saturated above 0.2 V} 880 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -740 0 0 {name=MN4 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of MN0, feeds PMOS reference} 1530 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -860 0 0 {name=MN5 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of MN1} 1530 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -1220 0 0 {name=MP0 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bottom of PMOS self-cascode} 1630 -1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -1100 0 0 {name=MP1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {top, 16x W/L} 1630 -1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 -1220 0 0 {name=MP2 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy of MP0, 1 uA source} 2280 -1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 -1100 0 0 {name=MP3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy of MP1} 2280 -1110 0 0 0.2 0.2 {}
T {current steering} 2230 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 380 0 0 {name=MS0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink to tri, small charge} 2750 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 480 0 0 {name=MS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink dump, keeps mirror on} 2200 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 -180 0 0 {name=MS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {source to tri, NMOS for low tri} 2750 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 -20 0 0 {name=MS3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {source dump, keeps mirror on} 2450 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 640 0 0 {name=MT0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {no DC current, Ron uncritical} 1440 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 640 0 0 {name=MT1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {no DC current, Ron uncritical} 1760 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 0 0 0 {name=MK0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {park, Ron far below the 150k tap} 3000 -10 0 0 0.2 0.2 {}
T {cal forces vth to vhi, so tri parked at vmid holds dir low} 1200 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 280 0 0 {name=MI0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {logic, 2x NMOS} 160 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 620 0 0 {name=MI0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {logic, minimum} 160 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 260 0 0 {name=MFPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair, 4x NMOS} 560 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 380 0 0 {name=MFPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair, 4x NMOS} 700 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 620 0 0 {name=MFNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {logic, minimum} 440 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 620 0 0 {name=MFNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {logic, minimum} 760 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -340 0 0 {name=MRPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair, 4x NMOS} 360 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -220 0 0 {name=MRPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair, 4x NMOS} 500 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -40 0 0 {name=MRNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {logic, minimum} 240 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -40 0 0 {name=MRNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {logic, minimum} 560 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 300 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {logic, 2x NMOS} 1160 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 620 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {logic, minimum} 1160 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -240 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {logic, 2x NMOS} 960 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -40 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {logic, minimum} 960 10 0 0 0.2 0.2 {}
T {steering logic: fall = dir and not cal, rise = not dir and not cal} 0 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3150 130 0 0 {name=C0 model=cap_cmim w=52.0e-6 l=52.0e-6 m=1 spiceprefix=X}
T {two halves of 8.13 pF, 256 kHz at tt} 3180 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3450 130 0 0 {name=C1 model=cap_cmim w=52.0e-6 l=52.0e-6 m=1 spiceprefix=X}
T {second half of C_tri} 3480 220 0 0 0.2 0.2 {}
T {bottom plates on vss, so their substrate parasitic is shorted} 3130 910 0 0 0.2 0.2 {}
C {capa.sym} 3750 130 0 0 {name=C2 m=1 value=30f footprint=1206 device="ceramic capacitor"}
T {estimate: tri wiring to the comparator} 3780 220 0 0 0.2 0.2 {}
C {capa.sym} 1240 790 0 0 {name=C3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
T {estimate: vth wiring} 1280 780 0 0 0.2 0.2 {}
C {capa.sym} 800 -880 0 0 {name=CW1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 2050 -930 0 0 {name=CW2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 740 -770 0 0 {name=CW3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 2220 -1130 0 0 {name=CW4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 90 -770 0 0 {name=CW5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 1570 -1130 0 0 {name=CW6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 1390 -770 0 0 {name=CW7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 1450 -930 0 0 {name=CW8 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {capa.sym} -180 -910 0 0 {name=CW9 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 600 350 0 0 {name=CW10 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 400 -250 0 0 {name=CW11 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 820 480 0 0 {name=CW12 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 1200 450 0 0 {name=CW13 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 620 -110 0 0 {name=CW14 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 1000 -110 0 0 {name=CW15 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 200 480 0 0 {name=CW16 m=1 value=2f footprint=1206 device="ceramic capacitor"}
T {estimates: local wiring on the internal nets above} -260 980 0 0 0.2 0.2 {}
N -260 -940 -180 -940 {lab=ibias}
N -180 -940 -40 -940 {lab=ibias}
N -40 -940 20 -940 {lab=ibias}
N 20 -940 610 -940 {lab=ibias}
N 610 -940 1240 -940 {lab=ibias}
N 20 -890 20 -940 {lab=ibias}
N -40 -860 -20 -860 {lab=ibias}
N -40 -740 -20 -740 {lab=ibias}
N -40 -860 -40 -740 {lab=ibias}
N -40 -940 -40 -860 {lab=ibias}
N 610 -860 630 -860 {lab=ibias}
N 610 -740 630 -740 {lab=ibias}
N 610 -860 610 -740 {lab=ibias}
N 610 -940 610 -860 {lab=ibias}
N 1240 -860 1280 -860 {lab=ibias}
N 1240 -740 1280 -740 {lab=ibias}
N 1240 -860 1240 -740 {lab=ibias}
N 1240 -940 1240 -860 {lab=ibias}
N -180 -880 -180 -620 {lab=vss}
N 20 -830 20 -800 {lab=nref}
N 20 -800 20 -770 {lab=nref}
N 20 -800 85 -800 {lab=nref}
N 85 -800 90 -800 {lab=nref}
N 90 -740 90 -620 {lab=vss}
N 670 -830 670 -800 {lab=nsink}
N 670 -800 670 -770 {lab=nsink}
N 670 -800 735 -800 {lab=nsink}
N 735 -800 740 -800 {lab=nsink}
N 740 -740 740 -620 {lab=vss}
N 1320 -830 1320 -800 {lab=ncopy}
N 1320 -800 1320 -770 {lab=ncopy}
N 1320 -800 1385 -800 {lab=ncopy}
N 1385 -800 1390 -800 {lab=ncopy}
N 1390 -740 1390 -620 {lab=vss}
N 1320 -1190 1320 -1160 {lab=pref}
N 1320 -1160 1320 -1130 {lab=pref}
N 1320 -1160 1420 -1160 {lab=pref}
N 1420 -1160 1570 -1160 {lab=pref}
N 1570 -1100 1570 -620 {lab=vss}
N 1970 -1190 1970 -1160 {lab=psource}
N 1970 -1160 1970 -1130 {lab=psource}
N 1970 -1160 2070 -1160 {lab=psource}
N 2070 -1160 2220 -1160 {lab=psource}
N 2220 -1100 2220 -620 {lab=vss}
N 670 -890 670 -910 {lab=sink}
N 670 -910 800 -910 {lab=sink}
N 800 -910 860 -910 {lab=sink}
N 800 -850 800 -620 {lab=vss}
N 1320 -1070 1320 -1010 {lab=pbias}
N 1320 -1010 1320 -960 {lab=pbias}
N 1320 -960 1320 -890 {lab=pbias}
N 1260 -1220 1280 -1220 {lab=pbias}
N 1260 -1100 1280 -1100 {lab=pbias}
N 1260 -1220 1260 -1100 {lab=pbias}
N 1260 -1100 1260 -1010 {lab=pbias}
N 1260 -1010 1320 -1010 {lab=pbias}
N 1320 -1010 1420 -1010 {lab=pbias}
N 1420 -1010 1910 -1010 {lab=pbias}
N 1910 -1220 1930 -1220 {lab=pbias}
N 1910 -1100 1930 -1100 {lab=pbias}
N 1910 -1220 1910 -1100 {lab=pbias}
N 1910 -1010 1910 -1100 {lab=pbias}
N 1320 -960 1450 -960 {lab=pbias}
N 1450 -900 1450 -620 {lab=vss}
N 1970 -1070 1970 -960 {lab=source}
N 1970 -960 2050 -960 {lab=source}
N 2050 -960 2110 -960 {lab=source}
N 2050 -900 2050 -620 {lab=vss}
N 20 -710 20 -620 {lab=vss}
N 20 -740 30 -740 {lab=vss}
N 30 -740 30 -620 {lab=vss}
N 670 -710 670 -620 {lab=vss}
N 670 -740 680 -740 {lab=vss}
N 680 -740 680 -620 {lab=vss}
N 1320 -710 1320 -620 {lab=vss}
N 1320 -740 1330 -740 {lab=vss}
N 1330 -740 1330 -620 {lab=vss}
N 20 -860 30 -860 {lab=vss}
N 30 -860 30 -740 {lab=vss}
N 670 -860 680 -860 {lab=vss}
N 680 -860 680 -740 {lab=vss}
N 1320 -860 1330 -860 {lab=vss}
N 1330 -860 1330 -740 {lab=vss}
N 1320 -1250 1320 -1320 {lab=vdd}
N 1320 -1220 1330 -1220 {lab=vdd}
N 1330 -1220 1330 -1320 {lab=vdd}
N 1970 -1250 1970 -1320 {lab=vdd}
N 1970 -1220 1980 -1220 {lab=vdd}
N 1980 -1220 1980 -1320 {lab=vdd}
N 1320 -1100 1330 -1100 {lab=vdd}
N 1330 -1100 1330 -1220 {lab=vdd}
N 1970 -1100 1980 -1100 {lab=vdd}
N 1980 -1100 1980 -1220 {lab=vdd}
N 1140 -1320 1320 -1320 {lab=vdd}
N 1320 -1320 1330 -1320 {lab=vdd}
N 1330 -1320 1970 -1320 {lab=vdd}
N 1970 -1320 1980 -1320 {lab=vdd}
N -260 -620 -180 -620 {lab=vss}
N -180 -620 20 -620 {lab=vss}
N 20 -620 30 -620 {lab=vss}
N 30 -620 90 -620 {lab=vss}
N 90 -620 670 -620 {lab=vss}
N 670 -620 680 -620 {lab=vss}
N 680 -620 740 -620 {lab=vss}
N 740 -620 800 -620 {lab=vss}
N 800 -620 1320 -620 {lab=vss}
N 1320 -620 1330 -620 {lab=vss}
N 1330 -620 1390 -620 {lab=vss}
N 1390 -620 1450 -620 {lab=vss}
N 1450 -620 1570 -620 {lab=vss}
N 1570 -620 2050 -620 {lab=vss}
N 2050 -620 2220 -620 {lab=vss}
N 100 -190 160 -190 {lab=dir}
N 280 -340 160 -340 {lab=dir}
N 160 -340 160 -190 {lab=dir}
N 160 -190 160 -40 {lab=dir}
N 160 -40 280 -40 {lab=dir}
N 240 -220 280 -220 {lab=cal}
N 420 -40 480 -40 {lab=cal}
N 320 -310 320 -280 {lab=mr_mid}
N 320 -280 320 -250 {lab=mr_mid}
N 320 -280 395 -280 {lab=mr_mid}
N 395 -280 400 -280 {lab=mr_mid}
N 400 -220 400 60 {lab=vss}
N 320 -190 320 -140 {lab=rise}
N 320 -140 320 -70 {lab=rise}
N 320 -140 520 -140 {lab=rise}
N 520 -140 520 -70 {lab=rise}
N 520 -140 560 -140 {lab=rise}
N 560 -140 620 -140 {lab=rise}
N 620 -140 860 -140 {lab=rise}
N 620 -80 620 60 {lab=vss}
N 860 -240 880 -240 {lab=rise}
N 860 -40 880 -40 {lab=rise}
N 860 -240 860 -180 {lab=rise}
N 860 -180 860 -140 {lab=rise}
N 860 -140 860 -40 {lab=rise}
N 920 -210 920 -140 {lab=riseb}
N 920 -140 920 -70 {lab=riseb}
N 1000 -80 1000 60 {lab=vss}
N 320 -370 320 -440 {lab=vdd}
N 320 -340 330 -340 {lab=vdd}
N 330 -340 330 -440 {lab=vdd}
N 920 -270 920 -440 {lab=vdd}
N 920 -240 930 -240 {lab=vdd}
N 930 -240 930 -440 {lab=vdd}
N 320 -220 330 -220 {lab=vdd}
N 330 -220 330 -340 {lab=vdd}
N 320 -10 320 60 {lab=vss}
N 320 -40 330 -40 {lab=vss}
N 330 -40 330 60 {lab=vss}
N 520 -10 520 60 {lab=vss}
N 520 -40 530 -40 {lab=vss}
N 530 -40 530 60 {lab=vss}
N 920 -10 920 60 {lab=vss}
N 920 -40 930 -40 {lab=vss}
N 930 -40 930 60 {lab=vss}
N 0 -440 320 -440 {lab=vdd}
N 320 -440 330 -440 {lab=vdd}
N 330 -440 920 -440 {lab=vdd}
N 920 -440 930 -440 {lab=vdd}
N 0 60 320 60 {lab=vss}
N 320 60 330 60 {lab=vss}
N 330 60 400 60 {lab=vss}
N 400 60 520 60 {lab=vss}
N 520 60 530 60 {lab=vss}
N 530 60 620 60 {lab=vss}
N 620 60 920 60 {lab=vss}
N 920 60 930 60 {lab=vss}
N 930 60 1000 60 {lab=vss}
N 0 450 60 450 {lab=dir}
N 60 280 80 280 {lab=dir}
N 60 620 80 620 {lab=dir}
N 60 280 60 450 {lab=dir}
N 60 450 60 620 {lab=dir}
N 120 310 120 450 {lab=dirb}
N 120 450 120 590 {lab=dirb}
N 120 450 195 450 {lab=dirb}
N 195 450 200 450 {lab=dirb}
N 200 450 360 450 {lab=dirb}
N 200 510 200 880 {lab=vss}
N 480 260 360 260 {lab=dirb}
N 360 260 360 450 {lab=dirb}
N 360 450 360 620 {lab=dirb}
N 360 620 480 620 {lab=dirb}
N 440 380 480 380 {lab=cal}
N 620 620 680 620 {lab=cal}
N 520 290 520 320 {lab=mf_mid}
N 520 320 520 350 {lab=mf_mid}
N 520 320 595 320 {lab=mf_mid}
N 595 320 600 320 {lab=mf_mid}
N 600 380 600 880 {lab=vss}
N 520 410 520 450 {lab=fall}
N 520 450 520 590 {lab=fall}
N 520 450 720 450 {lab=fall}
N 720 450 720 590 {lab=fall}
N 720 450 760 450 {lab=fall}
N 760 450 820 450 {lab=fall}
N 820 450 1060 450 {lab=fall}
N 820 510 820 880 {lab=vss}
N 1060 300 1080 300 {lab=fall}
N 1060 620 1080 620 {lab=fall}
N 1060 300 1060 380 {lab=fall}
N 1060 380 1060 450 {lab=fall}
N 1060 450 1060 620 {lab=fall}
N 1120 330 1120 420 {lab=fallb}
N 1120 420 1120 590 {lab=fallb}
N 1200 480 1200 880 {lab=vss}
N 120 250 120 160 {lab=vdd}
N 120 280 130 280 {lab=vdd}
N 130 280 130 160 {lab=vdd}
N 520 230 520 160 {lab=vdd}
N 520 260 530 260 {lab=vdd}
N 530 260 530 160 {lab=vdd}
N 1120 270 1120 160 {lab=vdd}
N 1120 300 1130 300 {lab=vdd}
N 1130 300 1130 160 {lab=vdd}
N 520 380 530 380 {lab=vdd}
N 530 380 530 260 {lab=vdd}
N 120 650 120 880 {lab=vss}
N 120 620 130 620 {lab=vss}
N 130 620 130 880 {lab=vss}
N 520 650 520 880 {lab=vss}
N 520 620 530 620 {lab=vss}
N 530 620 530 880 {lab=vss}
N 720 650 720 880 {lab=vss}
N 720 620 730 620 {lab=vss}
N 730 620 730 880 {lab=vss}
N 1120 650 1120 880 {lab=vss}
N 1120 620 1130 620 {lab=vss}
N 1130 620 1130 880 {lab=vss}
N 2270 -320 2370 -320 {lab=source}
N 2370 -320 2670 -320 {lab=source}
N 2670 -320 2670 -210 {lab=source}
N 2370 -50 2370 -320 {lab=source}
N 860 -180 2630 -180 {lab=rise}
N 920 -140 995 -140 {lab=riseb}
N 995 -140 1000 -140 {lab=riseb}
N 1000 -140 2290 -140 {lab=riseb}
N 2290 -140 2290 -20 {lab=riseb}
N 2290 -20 2330 -20 {lab=riseb}
N 2370 10 2370 40 {lab=vss}
N 2370 40 2370 880 {lab=vss}
N 2370 -20 2380 -20 {lab=vss}
N 2380 -20 2380 40 {lab=vss}
N 2380 40 2370 40 {lab=vss}
N 1060 380 1660 380 {lab=fall}
N 1660 380 2630 380 {lab=fall}
N 1120 420 1195 420 {lab=fallb}
N 1195 420 1200 420 {lab=fallb}
N 1200 420 1340 420 {lab=fallb}
N 1340 420 2040 420 {lab=fallb}
N 2040 420 2040 480 {lab=fallb}
N 2040 480 2080 480 {lab=fallb}
N 2120 450 2120 160 {lab=vdd}
N 1130 160 2120 160 {lab=vdd}
N 2120 510 2120 580 {lab=sink}
N 2120 580 2670 580 {lab=sink}
N 2670 580 2670 410 {lab=sink}
N 2120 580 1990 580 {lab=sink}
N 2120 480 2130 480 {lab=vss}
N 2130 480 2130 880 {lab=vss}
N 2670 -180 2680 -180 {lab=vss}
N 2680 -180 2680 380 {lab=vss}
N 2670 380 2680 380 {lab=vss}
N 2680 380 2680 880 {lab=vss}
N 2670 -150 2670 100 {lab=tri}
N 2670 100 2670 350 {lab=tri}
N 1340 420 1340 640 {lab=fallb}
N 1340 640 1380 640 {lab=fallb}
N 1660 380 1660 640 {lab=fall}
N 1660 640 1700 640 {lab=fall}
N 1420 610 1420 560 {lab=vhi}
N 1740 610 1740 560 {lab=vlo}
N 1420 670 1420 760 {lab=vth}
N 1420 760 1740 760 {lab=vth}
N 1740 760 1740 670 {lab=vth}
N 1420 760 1240 760 {lab=vth}
N 1240 760 1180 760 {lab=vth}
N 1240 820 1240 880 {lab=vss}
N 1420 640 1430 640 {lab=vss}
N 1430 640 1430 880 {lab=vss}
N 1740 640 1750 640 {lab=vss}
N 1750 640 1750 880 {lab=vss}
N 2920 30 2920 100 {lab=tri}
N 2920 -30 2920 -60 {lab=vmid}
N 2820 0 2880 0 {lab=cal}
N 2920 0 2930 0 {lab=vss}
N 2930 0 2930 880 {lab=vss}
N 2670 100 2920 100 {lab=tri}
N 2920 100 3150 100 {lab=tri}
N 3150 100 3450 100 {lab=tri}
N 3450 100 3750 100 {lab=tri}
N 3750 100 3950 100 {lab=tri}
N 3150 160 3150 880 {lab=vss}
N 3450 160 3450 880 {lab=vss}
N 3750 160 3750 880 {lab=vss}
N 0 160 120 160 {lab=vdd}
N 120 160 130 160 {lab=vdd}
N 130 160 520 160 {lab=vdd}
N 520 160 530 160 {lab=vdd}
N 530 160 1120 160 {lab=vdd}
N 1120 160 1130 160 {lab=vdd}
N 0 880 120 880 {lab=vss}
N 120 880 130 880 {lab=vss}
N 130 880 200 880 {lab=vss}
N 200 880 520 880 {lab=vss}
N 520 880 530 880 {lab=vss}
N 530 880 600 880 {lab=vss}
N 600 880 720 880 {lab=vss}
N 720 880 730 880 {lab=vss}
N 730 880 820 880 {lab=vss}
N 820 880 1120 880 {lab=vss}
N 1120 880 1130 880 {lab=vss}
N 1130 880 1200 880 {lab=vss}
N 1200 880 1240 880 {lab=vss}
N 1240 880 1430 880 {lab=vss}
N 1430 880 1750 880 {lab=vss}
N 1750 880 2130 880 {lab=vss}
N 2130 880 2370 880 {lab=vss}
N 2370 880 2680 880 {lab=vss}
N 2680 880 2930 880 {lab=vss}
N 2930 880 3150 880 {lab=vss}
N 3150 880 3450 880 {lab=vss}
N 3450 880 3750 880 {lab=vss}
C {lab_pin.sym} -260 -940 0 0 {name=l1 lab=ibias}
C {lab_wire.sym} 85 -800 0 0 {name=l2 lab=nref}
C {lab_wire.sym} 735 -800 0 0 {name=l3 lab=nsink}
C {lab_wire.sym} 1385 -800 0 0 {name=l4 lab=ncopy}
C {lab_wire.sym} 1420 -1160 0 0 {name=l5 lab=pref}
C {lab_wire.sym} 2070 -1160 0 0 {name=l6 lab=psource}
C {lab_pin.sym} 860 -910 0 1 {name=l7 lab=sink}
C {lab_wire.sym} 1420 -1010 0 0 {name=l8 lab=pbias}
C {lab_pin.sym} 2110 -960 0 1 {name=l9 lab=source}
C {lab_pin.sym} 1140 -1320 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -260 -620 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 100 -190 0 0 {name=l12 lab=dir}
C {lab_pin.sym} 240 -220 0 0 {name=l13 lab=cal}
C {lab_pin.sym} 420 -40 0 0 {name=l14 lab=cal}
C {lab_wire.sym} 395 -280 0 0 {name=l15 lab=mr_mid}
C {lab_wire.sym} 560 -140 0 0 {name=l16 lab=rise}
C {lab_wire.sym} 995 -140 0 0 {name=l17 lab=riseb}
C {lab_pin.sym} 0 -440 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 0 60 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 0 450 0 0 {name=l20 lab=dir}
C {lab_wire.sym} 195 450 0 0 {name=l21 lab=dirb}
C {lab_pin.sym} 440 380 0 0 {name=l22 lab=cal}
C {lab_pin.sym} 620 620 0 0 {name=l23 lab=cal}
C {lab_wire.sym} 595 320 0 0 {name=l24 lab=mf_mid}
C {lab_wire.sym} 760 450 0 0 {name=l25 lab=fall}
C {lab_wire.sym} 1195 420 0 0 {name=l26 lab=fallb}
C {lab_pin.sym} 2270 -320 0 0 {name=l27 lab=source}
C {lab_pin.sym} 1990 580 0 0 {name=l28 lab=sink}
C {lab_pin.sym} 1420 560 0 0 {name=l29 lab=vhi}
C {lab_pin.sym} 1740 560 0 0 {name=l30 lab=vlo}
C {lab_pin.sym} 1180 760 0 0 {name=l31 lab=vth}
C {lab_pin.sym} 2920 -60 0 0 {name=l32 lab=vmid}
C {lab_pin.sym} 2820 0 0 0 {name=l33 lab=cal}
C {lab_pin.sym} 3950 100 0 1 {name=l34 lab=tri}
C {lab_pin.sym} 0 160 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 0 880 0 0 {name=l36 lab=vss}
