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
T {calibration inverter, minimum} 40 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -110 0 0 {name=MPC1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} 40 235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNC1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 -110 -40 -110 {lab=cal}
N -40 -110 -40 -20 {lab=cal}
N -40 -20 -40 60 {lab=cal}
N -40 60 -20 60 {lab=cal}
N 20 -80 20 -20 {lab=calb}
N 20 -20 20 30 {lab=calb}
N 20 -140 20 -340 {lab=vdd}
N 20 -110 30 -110 {lab=vdd}
N 30 -110 30 -340 {lab=vdd}
N 20 90 20 300 {lab=vss}
N 20 60 30 60 {lab=vss}
N 30 60 30 300 {lab=vss}
C {lab_pin.sym} -100 -20 0 0 {name=l1 lab=cal}
N -100 -20 -40 -20 {lab=cal}
T {NAND of in and calb} 540 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -110 0 0 {name=MPA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {parallel pull-up} 680 -295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -110 0 0 {name=MPA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked pair, twice minimum} 540 235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=MNA1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked pair, twice minimum} 540 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 180 0 0 {name=MNA2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 480 -110 460 -110 {lab=in}
N 460 -110 460 -20 {lab=in}
N 460 -20 460 60 {lab=in}
N 460 60 480 60 {lab=in}
N 420 -20 420 180 {lab=calb}
N 420 180 480 180 {lab=calb}
N 420 -20 420 -270 {lab=calb}
N 420 -270 600 -270 {lab=calb}
N 600 -270 600 -110 {lab=calb}
N 600 -110 620 -110 {lab=calb}
N 520 -80 520 -20 {lab=ab}
N 520 -20 520 30 {lab=ab}
N 660 -80 660 -20 {lab=ab}
N 520 -20 660 -20 {lab=ab}
N 520 90 520 120 {lab=na1}
N 520 120 520 150 {lab=na1}
C {lab_wire.sym} 520 120 0 0 {name=l2 lab=na1}
C {capa.sym} 580 180 0 0 {name=CW3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
N 520 120 580 120 {lab=na1}
N 580 120 580 150 {lab=na1}
N 580 210 580 300 {lab=vss}
N 520 -140 520 -340 {lab=vdd}
N 520 -110 530 -110 {lab=vdd}
N 530 -110 530 -340 {lab=vdd}
N 660 -140 660 -340 {lab=vdd}
N 660 -110 670 -110 {lab=vdd}
N 670 -110 670 -340 {lab=vdd}
N 520 210 520 300 {lab=vss}
N 520 60 530 60 {lab=vss}
N 530 60 530 180 {lab=vss}
N 530 180 530 300 {lab=vss}
N 520 180 530 180 {lab=vss}
N 20 -20 320 -20 {lab=calb}
N 320 -20 420 -20 {lab=calb}
C {capa.sym} 320 90 0 0 {name=CW1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
N 320 -20 320 60 {lab=calb}
N 320 120 320 300 {lab=vss}
C {lab_wire.sym} 170 -20 0 0 {name=l3 lab=calb}
C {lab_pin.sym} 460 -300 0 0 {name=l4 lab=in}
N 460 -300 460 -110 {lab=in}
T {request a, small load} 1190 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -110 0 0 {name=MPA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {request a, small load} 1190 235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 60 0 0 {name=MNA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1130 -110 1110 -110 {lab=ab}
N 1110 -110 1110 -20 {lab=ab}
N 1110 -20 1110 60 {lab=ab}
N 1110 60 1130 60 {lab=ab}
N 1170 -80 1170 -20 {lab=a}
N 1170 -20 1170 30 {lab=a}
N 1170 -140 1170 -340 {lab=vdd}
N 1170 -110 1180 -110 {lab=vdd}
N 1180 -110 1180 -340 {lab=vdd}
N 1170 90 1170 300 {lab=vss}
N 1170 60 1180 60 {lab=vss}
N 1180 60 1180 300 {lab=vss}
N 660 -20 1010 -20 {lab=ab}
N 1010 -20 1110 -20 {lab=ab}
C {capa.sym} 1010 90 0 0 {name=CW2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
N 1010 -20 1010 60 {lab=ab}
N 1010 120 1010 300 {lab=vss}
C {lab_wire.sym} 835 -20 0 0 {name=l5 lab=ab}
C {capa.sym} 1250 90 0 0 {name=CW4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
N 1170 -20 1250 -20 {lab=a}
N 1250 -20 1300 -20 {lab=a}
N 1300 -20 1300 -420 {lab=a}
N 1250 -20 1250 60 {lab=a}
N 1250 120 1250 300 {lab=vss}
C {lab_wire.sym} 1300 -380 0 0 {name=l6 lab=a}
T {senses gn, minimum for late release} 1640 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -110 0 0 {name=MPS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} 1640 235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 60 0 0 {name=MNS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1580 -110 1560 -110 {lab=gn}
N 1560 -110 1560 -20 {lab=gn}
N 1560 -20 1560 60 {lab=gn}
N 1560 60 1580 60 {lab=gn}
N 1620 -80 1620 -20 {lab=gnl}
N 1620 -20 1620 30 {lab=gnl}
N 1620 -140 1620 -340 {lab=vdd}
N 1620 -110 1630 -110 {lab=vdd}
N 1630 -110 1630 -340 {lab=vdd}
N 1620 90 1620 300 {lab=vss}
N 1620 60 1630 60 {lab=vss}
N 1630 60 1630 300 {lab=vss}
C {lab_pin.sym} 1500 -20 0 0 {name=l7 lab=gn}
N 1500 -20 1560 -20 {lab=gn}
T {NAND a, gnl} 2140 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -110 0 0 {name=MPP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {parallel pull-up} 2280 -295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -110 0 0 {name=MPP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked} 2140 235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 60 0 0 {name=MNP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked} 2140 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 180 0 0 {name=MNP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2080 -110 2060 -110 {lab=a}
N 2060 -110 2060 -20 {lab=a}
N 2060 -20 2060 60 {lab=a}
N 2060 60 2080 60 {lab=a}
N 2020 -20 2020 180 {lab=gnl}
N 2020 180 2080 180 {lab=gnl}
N 2020 -20 2020 -270 {lab=gnl}
N 2020 -270 2200 -270 {lab=gnl}
N 2200 -270 2200 -110 {lab=gnl}
N 2200 -110 2220 -110 {lab=gnl}
N 2120 -80 2120 -20 {lab=p0}
N 2120 -20 2120 30 {lab=p0}
N 2260 -80 2260 -20 {lab=p0}
N 2120 -20 2260 -20 {lab=p0}
N 2120 90 2120 120 {lab=np1}
N 2120 120 2120 150 {lab=np1}
C {lab_wire.sym} 2120 120 0 0 {name=l8 lab=np1}
C {capa.sym} 2180 180 0 0 {name=CW7 m=1 value=1f footprint=1206 device="ceramic capacitor"}
N 2120 120 2180 120 {lab=np1}
N 2180 120 2180 150 {lab=np1}
N 2180 210 2180 300 {lab=vss}
N 2120 -140 2120 -340 {lab=vdd}
N 2120 -110 2130 -110 {lab=vdd}
N 2130 -110 2130 -340 {lab=vdd}
N 2260 -140 2260 -340 {lab=vdd}
N 2260 -110 2270 -110 {lab=vdd}
N 2270 -110 2270 -340 {lab=vdd}
N 2120 210 2120 300 {lab=vss}
N 2120 60 2130 60 {lab=vss}
N 2130 60 2130 180 {lab=vss}
N 2130 180 2130 300 {lab=vss}
N 2120 180 2130 180 {lab=vss}
N 1620 -20 1920 -20 {lab=gnl}
N 1920 -20 2020 -20 {lab=gnl}
C {capa.sym} 1920 90 0 0 {name=CW5 m=1 value=1f footprint=1206 device="ceramic capacitor"}
N 1920 -20 1920 60 {lab=gnl}
N 1920 120 1920 300 {lab=vss}
C {lab_wire.sym} 1770 -20 0 0 {name=l9 lab=gnl}
N 1300 -420 2060 -420 {lab=a}
N 2060 -420 5160 -420 {lab=a}
N 2060 -420 2060 -110 {lab=a}
T {taper 3.5} 2790 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 -110 0 0 {name=MPP3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {taper 3.5} 2790 235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 60 0 0 {name=MNP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2730 -110 2710 -110 {lab=p0}
N 2710 -110 2710 -20 {lab=p0}
N 2710 -20 2710 60 {lab=p0}
N 2710 60 2730 60 {lab=p0}
N 2770 -80 2770 -20 {lab=p1}
N 2770 -20 2770 30 {lab=p1}
N 2770 -140 2770 -340 {lab=vdd}
N 2770 -110 2780 -110 {lab=vdd}
N 2780 -110 2780 -340 {lab=vdd}
N 2770 90 2770 300 {lab=vss}
N 2770 60 2780 60 {lab=vss}
N 2780 60 2780 300 {lab=vss}
N 2260 -20 2610 -20 {lab=p0}
N 2610 -20 2710 -20 {lab=p0}
C {capa.sym} 2610 90 0 0 {name=CW6 m=1 value=1f footprint=1206 device="ceramic capacitor"}
N 2610 -20 2610 60 {lab=p0}
N 2610 120 2610 300 {lab=vss}
C {lab_wire.sym} 2435 -20 0 0 {name=l10 lab=p0}
T {taper 3.5} 3240 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -110 0 0 {name=MPP4 l=0.13u w=14u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {taper 3.5} 3240 235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 60 0 0 {name=MNP4 l=0.13u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3180 -110 3160 -110 {lab=p1}
N 3160 -110 3160 -20 {lab=p1}
N 3160 -20 3160 60 {lab=p1}
N 3160 60 3180 60 {lab=p1}
N 3220 -80 3220 -20 {lab=p2}
N 3220 -20 3220 30 {lab=p2}
N 3220 -140 3220 -340 {lab=vdd}
N 3220 -110 3230 -110 {lab=vdd}
N 3230 -110 3230 -340 {lab=vdd}
N 3220 90 3220 300 {lab=vss}
N 3220 60 3230 60 {lab=vss}
N 3230 60 3230 300 {lab=vss}
N 2770 -20 3060 -20 {lab=p1}
N 3060 -20 3160 -20 {lab=p1}
C {capa.sym} 3060 90 0 0 {name=CW8 m=1 value=1f footprint=1206 device="ceramic capacitor"}
N 3060 -20 3060 60 {lab=p1}
N 3060 120 3060 300 {lab=vss}
C {lab_wire.sym} 2915 -20 0 0 {name=l11 lab=p1}
T {taper 3.5} 3690 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3650 -110 0 0 {name=MPP5 l=0.13u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
T {taper 3.5} 3690 235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3650 60 0 0 {name=MNP5 l=0.13u w=25u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3630 -110 3610 -110 {lab=p2}
N 3610 -110 3610 -20 {lab=p2}
N 3610 -20 3610 60 {lab=p2}
N 3610 60 3630 60 {lab=p2}
N 3670 -80 3670 -20 {lab=p3}
N 3670 -20 3670 30 {lab=p3}
N 3670 -140 3670 -340 {lab=vdd}
N 3670 -110 3680 -110 {lab=vdd}
N 3680 -110 3680 -340 {lab=vdd}
N 3670 90 3670 300 {lab=vss}
N 3670 60 3680 60 {lab=vss}
N 3680 60 3680 300 {lab=vss}
N 3220 -20 3510 -20 {lab=p2}
N 3510 -20 3610 -20 {lab=p2}
C {capa.sym} 3510 90 0 0 {name=CW9 m=1 value=1f footprint=1206 device="ceramic capacitor"}
N 3510 -20 3510 60 {lab=p2}
N 3510 120 3510 300 {lab=vss}
C {lab_wire.sym} 3365 -20 0 0 {name=l12 lab=p2}
T {drives 1000 um bridge PMOS gate} 4140 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 -110 0 0 {name=MPP6 l=0.13u w=170u ng=34 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives 1000 um bridge PMOS gate} 4140 235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 60 0 0 {name=MNP6 l=0.13u w=85u ng=17 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4080 -110 4060 -110 {lab=p3}
N 4060 -110 4060 -20 {lab=p3}
N 4060 -20 4060 60 {lab=p3}
N 4060 60 4080 60 {lab=p3}
N 4120 -80 4120 -20 {lab=gp}
N 4120 -20 4120 30 {lab=gp}
N 4120 -140 4120 -340 {lab=vdd}
N 4120 -110 4130 -110 {lab=vdd}
N 4130 -110 4130 -340 {lab=vdd}
N 4120 90 4120 300 {lab=vss}
N 4120 60 4130 60 {lab=vss}
N 4130 60 4130 300 {lab=vss}
N 3670 -20 3960 -20 {lab=p3}
N 3960 -20 4060 -20 {lab=p3}
C {capa.sym} 3960 90 0 0 {name=CW10 m=1 value=1f footprint=1206 device="ceramic capacitor"}
N 3960 -20 3960 60 {lab=p3}
N 3960 120 3960 300 {lab=vss}
C {lab_wire.sym} 3815 -20 0 0 {name=l13 lab=p3}
T {estimate: gate wiring to the bridge} 4340 240 0 0 0.15 0.15 {}
C {capa.sym} 4300 90 0 0 {name=CWP m=1 value=100f footprint=1206 device="ceramic capacitor"}
T {senses gp, minimum for late release} 4740 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 -110 0 0 {name=MPS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} 4740 235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 60 0 0 {name=MNS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4680 -110 4660 -110 {lab=gp}
N 4660 -110 4660 -20 {lab=gp}
N 4660 -20 4660 60 {lab=gp}
N 4660 60 4680 60 {lab=gp}
N 4720 -80 4720 -20 {lab=gpl}
N 4720 -20 4720 30 {lab=gpl}
N 4720 -140 4720 -340 {lab=vdd}
N 4720 -110 4730 -110 {lab=vdd}
N 4730 -110 4730 -340 {lab=vdd}
N 4720 90 4720 300 {lab=vss}
N 4720 60 4730 60 {lab=vss}
N 4730 60 4730 300 {lab=vss}
N 4120 -20 4300 -20 {lab=gp}
N 4300 -20 4450 -20 {lab=gp}
N 4450 -20 4660 -20 {lab=gp}
N 4300 -20 4300 60 {lab=gp}
N 4300 120 4300 300 {lab=vss}
C {lab_pin.sym} 4450 -60 0 1 {name=l14 lab=gp}
N 4450 -20 4450 -60 {lab=gp}
T {stacked pull-up} 5240 -295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 -230 0 0 {name=MPN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NOR a, gpl, stacked pull-up} 5240 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 -110 0 0 {name=MPN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NOR pull-down} 5240 235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 60 0 0 {name=MNN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NOR pull-down} 5380 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5340 60 0 0 {name=MNN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5180 -110 5160 -110 {lab=a}
N 5160 -110 5160 -20 {lab=a}
N 5160 -20 5160 60 {lab=a}
N 5160 60 5180 60 {lab=a}
N 5120 -20 5120 -230 {lab=gpl}
N 5120 -230 5180 -230 {lab=gpl}
N 5120 -20 5120 250 {lab=gpl}
N 5120 250 5300 250 {lab=gpl}
N 5300 250 5300 60 {lab=gpl}
N 5300 60 5320 60 {lab=gpl}
N 5220 -80 5220 -20 {lab=n0}
N 5220 -20 5220 30 {lab=n0}
N 5220 -20 5360 -20 {lab=n0}
N 5360 -20 5360 30 {lab=n0}
N 5220 -200 5220 -170 {lab=pn1}
N 5220 -170 5220 -140 {lab=pn1}
C {lab_wire.sym} 5220 -170 0 0 {name=l15 lab=pn1}
C {capa.sym} 5280 -100 0 0 {name=CW13 m=1 value=1f footprint=1206 device="ceramic capacitor"}
N 5220 -170 5280 -170 {lab=pn1}
N 5280 -170 5280 -130 {lab=pn1}
N 5280 -70 5280 300 {lab=vss}
N 5220 -260 5220 -340 {lab=vdd}
N 5220 -230 5230 -230 {lab=vdd}
N 5230 -230 5230 -340 {lab=vdd}
N 5220 -110 5230 -110 {lab=vdd}
N 5230 -110 5230 -230 {lab=vdd}
N 5220 90 5220 300 {lab=vss}
N 5220 60 5230 60 {lab=vss}
N 5230 60 5230 300 {lab=vss}
N 5360 90 5360 300 {lab=vss}
N 5360 60 5370 60 {lab=vss}
N 5370 60 5370 300 {lab=vss}
N 4720 -20 5020 -20 {lab=gpl}
N 5020 -20 5120 -20 {lab=gpl}
C {capa.sym} 5020 90 0 0 {name=CW11 m=1 value=1f footprint=1206 device="ceramic capacitor"}
N 5020 -20 5020 60 {lab=gpl}
N 5020 120 5020 300 {lab=vss}
C {lab_wire.sym} 4870 -20 0 0 {name=l16 lab=gpl}
N 5160 -420 5160 -110 {lab=a}
T {taper 3} 5890 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5850 -110 0 0 {name=MPN3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {taper 3} 5890 235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5850 60 0 0 {name=MNN3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5830 -110 5810 -110 {lab=n0}
N 5810 -110 5810 -20 {lab=n0}
N 5810 -20 5810 60 {lab=n0}
N 5810 60 5830 60 {lab=n0}
N 5870 -80 5870 -20 {lab=n1}
N 5870 -20 5870 30 {lab=n1}
N 5870 -140 5870 -340 {lab=vdd}
N 5870 -110 5880 -110 {lab=vdd}
N 5880 -110 5880 -340 {lab=vdd}
N 5870 90 5870 300 {lab=vss}
N 5870 60 5880 60 {lab=vss}
N 5880 60 5880 300 {lab=vss}
N 5360 -20 5710 -20 {lab=n0}
N 5710 -20 5810 -20 {lab=n0}
C {capa.sym} 5710 90 0 0 {name=CW12 m=1 value=1f footprint=1206 device="ceramic capacitor"}
N 5710 -20 5710 60 {lab=n0}
N 5710 120 5710 300 {lab=vss}
C {lab_wire.sym} 5535 -20 0 0 {name=l17 lab=n0}
T {taper 3} 6340 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 -110 0 0 {name=MPN4 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {taper 3} 6340 235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 60 0 0 {name=MNN4 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 6280 -110 6260 -110 {lab=n1}
N 6260 -110 6260 -20 {lab=n1}
N 6260 -20 6260 60 {lab=n1}
N 6260 60 6280 60 {lab=n1}
N 6320 -80 6320 -20 {lab=n2}
N 6320 -20 6320 30 {lab=n2}
N 6320 -140 6320 -340 {lab=vdd}
N 6320 -110 6330 -110 {lab=vdd}
N 6330 -110 6330 -340 {lab=vdd}
N 6320 90 6320 300 {lab=vss}
N 6320 60 6330 60 {lab=vss}
N 6330 60 6330 300 {lab=vss}
N 5870 -20 6160 -20 {lab=n1}
N 6160 -20 6260 -20 {lab=n1}
C {capa.sym} 6160 90 0 0 {name=CW14 m=1 value=1f footprint=1206 device="ceramic capacitor"}
N 6160 -20 6160 60 {lab=n1}
N 6160 120 6160 300 {lab=vss}
C {lab_wire.sym} 6015 -20 0 0 {name=l18 lab=n1}
T {taper 3} 6790 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6750 -110 0 0 {name=MPN5 l=0.13u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {taper 3} 6790 235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6750 60 0 0 {name=MNN5 l=0.13u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 6730 -110 6710 -110 {lab=n2}
N 6710 -110 6710 -20 {lab=n2}
N 6710 -20 6710 60 {lab=n2}
N 6710 60 6730 60 {lab=n2}
N 6770 -80 6770 -20 {lab=n3}
N 6770 -20 6770 30 {lab=n3}
N 6770 -140 6770 -340 {lab=vdd}
N 6770 -110 6780 -110 {lab=vdd}
N 6780 -110 6780 -340 {lab=vdd}
N 6770 90 6770 300 {lab=vss}
N 6770 60 6780 60 {lab=vss}
N 6780 60 6780 300 {lab=vss}
N 6320 -20 6610 -20 {lab=n2}
N 6610 -20 6710 -20 {lab=n2}
C {capa.sym} 6610 90 0 0 {name=CW15 m=1 value=1f footprint=1206 device="ceramic capacitor"}
N 6610 -20 6610 60 {lab=n2}
N 6610 120 6610 300 {lab=vss}
C {lab_wire.sym} 6465 -20 0 0 {name=l19 lab=n2}
T {drives 400 um bridge NMOS gate} 7240 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 -110 0 0 {name=MPN6 l=0.13u w=90u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives 400 um bridge NMOS gate} 7240 235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 60 0 0 {name=MNN6 l=0.13u w=45u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
N 7180 -110 7160 -110 {lab=n3}
N 7160 -110 7160 -20 {lab=n3}
N 7160 -20 7160 60 {lab=n3}
N 7160 60 7180 60 {lab=n3}
N 7220 -80 7220 -20 {lab=gn}
N 7220 -20 7220 30 {lab=gn}
N 7220 -140 7220 -340 {lab=vdd}
N 7220 -110 7230 -110 {lab=vdd}
N 7230 -110 7230 -340 {lab=vdd}
N 7220 90 7220 300 {lab=vss}
N 7220 60 7230 60 {lab=vss}
N 7230 60 7230 300 {lab=vss}
N 6770 -20 7060 -20 {lab=n3}
N 7060 -20 7160 -20 {lab=n3}
T {estimates: local wiring on the internal nets above} 7160 80 0 0 0.2 0.2 {}
C {capa.sym} 7060 90 0 0 {name=CW16 m=1 value=1f footprint=1206 device="ceramic capacitor"}
N 7060 -20 7060 60 {lab=n3}
N 7060 120 7060 300 {lab=vss}
C {lab_wire.sym} 6915 -20 0 0 {name=l20 lab=n3}
T {estimate: gate wiring to the bridge} 7440 240 0 0 0.15 0.15 {}
C {capa.sym} 7400 90 0 0 {name=CWN m=1 value=60f footprint=1206 device="ceramic capacitor"}
N 7220 -20 7400 -20 {lab=gn}
N 7400 -20 7500 -20 {lab=gn}
N 7400 -20 7400 60 {lab=gn}
N 7400 120 7400 300 {lab=vss}
C {lab_pin.sym} 7500 -20 0 1 {name=l21 lab=gn}
N -100 -340 7230 -340 {lab=vdd}
C {lab_pin.sym} -100 -340 0 0 {name=l22 lab=vdd}
N -100 300 7400 300 {lab=vss}
C {lab_pin.sym} -100 300 0 0 {name=l23 lab=vss}
