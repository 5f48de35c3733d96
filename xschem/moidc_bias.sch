v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: mirrors of IBIAS, the macro's only reference} -200 -360 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=IBIAS}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=IAMP}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=IREF}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=ICTL}
C {iopin.sym} -200 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 -150 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MN0 l=2u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l100 lab=IBIAS}
C {lab_pin.sym} 180 -100 0 0 {name=l101 lab=IBIAS}
C {lab_pin.sym} 220 -70 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 220 -100 0 0 {name=l103 lab=VSS}
T {IBIAS diode, 10 uA, five 1u fingers as the mirror unit} 240 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MN1 l=2u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l104 lab=IAMP}
C {lab_pin.sym} 580 -100 0 0 {name=l105 lab=IBIAS}
C {lab_pin.sym} 620 -70 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 620 -100 0 0 {name=l107 lab=VSS}
T {1:1, sinks 10 uA from the amplifier PMOS diode} 640 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=MN2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l108 lab=IREF}
C {lab_pin.sym} 980 -100 0 0 {name=l109 lab=IBIAS}
C {lab_pin.sym} 1020 -70 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 1020 -100 0 0 {name=l111 lab=VSS}
T {1:5, sinks 2 uA from the DAC reference diode} 1040 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -100 0 0 {name=MN4 l=2u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 0 {name=l112 lab=ICTL}
C {lab_pin.sym} 1380 -100 0 0 {name=l113 lab=IBIAS}
C {lab_pin.sym} 1420 -70 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 1420 -100 0 0 {name=l115 lab=VSS}
T {1:1, sinks 10 uA from the control converter's PMOS diode} 1440 -50 0 0 0.15 0.15 {}
