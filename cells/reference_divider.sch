v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -1170 0 0 {name=p1 lab=vref}
C {opin.sym} -600 -1140 0 0 {name=p2 lab=vhi}
C {opin.sym} -600 -1110 0 0 {name=p3 lab=vmid}
C {opin.sym} -600 -1080 0 0 {name=p4 lab=vlo}
C {iopin.sym} -600 -1050 0 0 {name=p5 lab=vss}
T {100k unit, six matched} 200 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -800 0 0 {name=R1 w=0.5e-6 l=194.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {100k unit, six matched} 200 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -680 0 0 {name=R2 w=0.5e-6 l=194.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {100k unit, six matched} 200 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -560 0 0 {name=R3 w=0.5e-6 l=194.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {100k unit, six matched} 200 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -440 0 0 {name=R4 w=0.5e-6 l=194.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {100k unit, six matched} 200 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -320 0 0 {name=R5 w=0.5e-6 l=194.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {100k unit, six matched} 200 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R6 w=0.5e-6 l=194.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -870 0 0 {name=l1 lab=vref}
N 0 -870 0 -830 {lab=vref}
N 0 -770 0 -740 {lab=upper}
N 0 -740 0 -710 {lab=upper}
N 0 -650 0 -620 {lab=vhi}
N 0 -620 0 -590 {lab=vhi}
N 0 -530 0 -500 {lab=vmid}
N 0 -500 0 -470 {lab=vmid}
N 0 -410 0 -380 {lab=vlo}
N 0 -380 0 -350 {lab=vlo}
N 0 -290 0 -260 {lab=lower}
N 0 -260 0 -230 {lab=lower}
N 0 -170 0 -100 {lab=vss}
C {lab_wire.sym} 0 -740 0 0 {name=l2 lab=upper}
C {lab_wire.sym} 0 -260 0 0 {name=l3 lab=lower}
T {2 pF tap decoupling} 930 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -200 0 0 {name=C1 model=cap_cmim w=36.45e-6 l=36.45e-6 m=1 spiceprefix=X}
T {estimate: tap wiring} 1260 -210 0 0 0.2 0.2 {}
C {capa.sym} 1200 -200 0 0 {name=C4 m=1 value=10f footprint=1206 device="ceramic capacitor"}
N 0 -620 800 -620 {lab=vhi}
N 800 -620 1200 -620 {lab=vhi}
N 800 -620 800 -230 {lab=vhi}
N 1200 -620 1200 -230 {lab=vhi}
C {lab_pin.sym} 1200 -620 0 1 {name=l4 lab=vhi}
N 800 -170 800 -100 {lab=vss}
N 1200 -170 1200 -100 {lab=vss}
T {2 pF tap decoupling} 1730 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -200 0 0 {name=C2 model=cap_cmim w=36.45e-6 l=36.45e-6 m=1 spiceprefix=X}
T {estimate: tap wiring} 2060 -210 0 0 0.2 0.2 {}
C {capa.sym} 2000 -200 0 0 {name=C5 m=1 value=10f footprint=1206 device="ceramic capacitor"}
N 0 -500 1600 -500 {lab=vmid}
N 1600 -500 2000 -500 {lab=vmid}
N 1600 -500 1600 -230 {lab=vmid}
N 2000 -500 2000 -230 {lab=vmid}
C {lab_pin.sym} 2000 -500 0 1 {name=l5 lab=vmid}
N 1600 -170 1600 -100 {lab=vss}
N 2000 -170 2000 -100 {lab=vss}
T {2 pF tap decoupling} 2530 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 -200 0 0 {name=C3 model=cap_cmim w=36.45e-6 l=36.45e-6 m=1 spiceprefix=X}
T {estimate: tap wiring} 2860 -210 0 0 0.2 0.2 {}
C {capa.sym} 2800 -200 0 0 {name=C6 m=1 value=10f footprint=1206 device="ceramic capacitor"}
N 0 -380 2400 -380 {lab=vlo}
N 2400 -380 2800 -380 {lab=vlo}
N 2400 -380 2400 -230 {lab=vlo}
N 2800 -380 2800 -230 {lab=vlo}
C {lab_pin.sym} 2800 -380 0 1 {name=l6 lab=vlo}
N 2400 -170 2400 -100 {lab=vss}
N 2800 -170 2800 -100 {lab=vss}
N -60 -100 2800 -100 {lab=vss}
C {lab_pin.sym} -60 -100 0 0 {name=l7 lab=vss}
T {units of 100k, 1 uA from vref} 200 -900 0 0 0.2 0.2 {}
T {MIM bottom plates on vss, so their substrate parasitic is shorted} 820 -60 0 0 0.2 0.2 {}
