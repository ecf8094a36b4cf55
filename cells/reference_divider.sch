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
C {sg13g2_pr/rppd.sym} 0 -800 0 0 {name=R1 w=0.5e-6 l=194.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -830 0 1 {name=l1 lab=vref}
C {lab_pin.sym} 0 -770 0 1 {name=l2 lab=upper}
T {100k unit, six matched} 60 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -680 0 0 {name=R2 w=0.5e-6 l=194.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -710 0 1 {name=l3 lab=upper}
C {lab_pin.sym} 0 -650 0 1 {name=l4 lab=vhi}
T {100k unit, six matched} 60 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -560 0 0 {name=R3 w=0.5e-6 l=194.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -590 0 1 {name=l5 lab=vhi}
C {lab_pin.sym} 0 -530 0 1 {name=l6 lab=vmid}
T {100k unit, six matched} 60 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -440 0 0 {name=R4 w=0.5e-6 l=194.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -470 0 1 {name=l7 lab=vmid}
C {lab_pin.sym} 0 -410 0 1 {name=l8 lab=vlo}
T {100k unit, six matched} 60 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -320 0 0 {name=R5 w=0.5e-6 l=194.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -350 0 1 {name=l9 lab=vlo}
C {lab_pin.sym} 0 -290 0 1 {name=l10 lab=lower}
T {100k unit, six matched} 60 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R6 w=0.5e-6 l=194.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 1 {name=l11 lab=lower}
C {lab_pin.sym} 0 -170 0 1 {name=l12 lab=vss}
T {100k unit, six matched} 60 -210 0 0 0.2 0.2 {}
T {units of 100k, 1 uA from vref} 180 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 -500 0 0 {name=C1 model=cap_cmim w=36.45e-6 l=36.45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -530 0 1 {name=l13 lab=vhi}
C {lab_pin.sym} 720 -470 0 1 {name=l14 lab=vss}
T {2 pF tap decoupling} 780 -510 0 0 0.2 0.2 {}
C {capa.sym} 720 -300 0 0 {name=C4 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 720 -330 0 1 {name=l15 lab=vhi}
C {lab_pin.sym} 720 -270 0 1 {name=l16 lab=vss}
T {estimate: tap wiring} 780 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 -500 0 0 {name=C2 model=cap_cmim w=36.45e-6 l=36.45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 -530 0 1 {name=l17 lab=vmid}
C {lab_pin.sym} 1080 -470 0 1 {name=l18 lab=vss}
T {2 pF tap decoupling} 1140 -510 0 0 0.2 0.2 {}
C {capa.sym} 1080 -300 0 0 {name=C5 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1080 -330 0 1 {name=l19 lab=vmid}
C {lab_pin.sym} 1080 -270 0 1 {name=l20 lab=vss}
T {estimate: tap wiring} 1140 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 -500 0 0 {name=C3 model=cap_cmim w=36.45e-6 l=36.45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -530 0 1 {name=l21 lab=vlo}
C {lab_pin.sym} 1440 -470 0 1 {name=l22 lab=vss}
T {2 pF tap decoupling} 1500 -510 0 0 0.2 0.2 {}
C {capa.sym} 1440 -300 0 0 {name=C6 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1440 -330 0 1 {name=l23 lab=vlo}
C {lab_pin.sym} 1440 -270 0 1 {name=l24 lab=vss}
T {estimate: tap wiring} 1500 -310 0 0 0.2 0.2 {}
T {MIM bottom plates on vss, so their substrate parasitic is shorted} 720 -620 0 0 0.2 0.2 {}
