v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {current-starved inverter: unstarved head, mirror foot on VN over the switch on IN} -200 -360 0 0 0.3 0.3 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -200 -270 0 0 {name=p2 lab=OUT}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=VN}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 -180 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MH l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -70 0 0 {name=p6 lab=OUT}
C {lab_pin.sym} 180 -100 0 0 {name=p7 lab=IN}
C {lab_pin.sym} 220 -130 0 0 {name=p8 lab=VDD}
C {lab_pin.sym} 220 -100 0 0 {name=p9 lab=VDD}
T {head as the buffer PMOS: unstarved rising edges alike in every stage} 240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MS l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=p10 lab=X}
C {lab_pin.sym} 580 -100 0 0 {name=p11 lab=IN}
C {lab_pin.sym} 620 -70 0 0 {name=p12 lab=VSS}
C {lab_pin.sym} 620 -100 0 0 {name=p13 lab=VSS}
T {switch below the foot, W/L 20, over 4x the foot W/L: the foot sets the current} 640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=MF l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=p14 lab=OUT}
C {lab_pin.sym} 980 -100 0 0 {name=p15 lab=VN}
C {lab_pin.sym} 1020 -70 0 0 {name=p16 lab=X}
C {lab_pin.sym} 1020 -100 0 0 {name=p17 lab=VSS}
T {foot 5u/0.5u on a mirror gate (VGC or VGF), six times the converter's foot diode: 240 uA at balance, a 2 GHz edge in about 30 ps. Below the switch its channel charge ate the controlled edge; a larger area slows the head's edge and kicks its gate harder} 1040 -50 0 0 0.2 0.2 {}
