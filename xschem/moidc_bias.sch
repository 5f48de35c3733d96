v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: mirrors of IBIAS, VBN from a foot replica} -200 -360 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=IBIAS}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=IAMP}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=IREF}
C {opin.sym} -200 -210 0 0 {name=p4 lab=VBN}
C {iopin.sym} -200 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 -150 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MN0 l=2u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=p7 lab=IBIAS}
C {lab_pin.sym} 180 -100 0 0 {name=p8 lab=IBIAS}
C {lab_pin.sym} 220 -70 0 0 {name=p9 lab=VSS}
C {lab_pin.sym} 220 -100 0 0 {name=p10 lab=VSS}
T {IBIAS diode, 10 uA, five 1u fingers as the mirror unit} 240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MN1 l=2u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=p11 lab=IAMP}
C {lab_pin.sym} 580 -100 0 0 {name=p12 lab=IBIAS}
C {lab_pin.sym} 620 -70 0 0 {name=p13 lab=VSS}
C {lab_pin.sym} 620 -100 0 0 {name=p14 lab=VSS}
T {1:1, sinks 10 uA from the amplifier PMOS diode} 640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=MN2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=p15 lab=IREF}
C {lab_pin.sym} 980 -100 0 0 {name=p16 lab=IBIAS}
C {lab_pin.sym} 1020 -70 0 0 {name=p17 lab=VSS}
C {lab_pin.sym} 1020 -100 0 0 {name=p18 lab=VSS}
T {1:5, sinks 2 uA from the DAC reference diode} 1040 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -100 0 0 {name=MN3 l=2u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 0 {name=p19 lab=PD}
C {lab_pin.sym} 1380 -100 0 0 {name=p20 lab=IBIAS}
C {lab_pin.sym} 1420 -70 0 0 {name=p21 lab=VSS}
C {lab_pin.sym} 1420 -100 0 0 {name=p22 lab=VSS}
T {1:1 into the PMOS diode} 1440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MP0 l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=p23 lab=PD}
C {lab_pin.sym} 180 200 0 0 {name=p24 lab=PD}
C {lab_pin.sym} 220 170 0 0 {name=p25 lab=VDD}
C {lab_pin.sym} 220 200 0 0 {name=p26 lab=VDD}
T {PMOS diode, 10 uA} 240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MP1 l=2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=p27 lab=VBN}
C {lab_pin.sym} 580 200 0 0 {name=p28 lab=PD}
C {lab_pin.sym} 620 170 0 0 {name=p29 lab=VDD}
C {lab_pin.sym} 620 200 0 0 {name=p30 lab=VDD}
T {1:4, 40 uA into the foot replica: the 2 GHz edge passes at VBN} 640 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MR l=0.13u w=0.65u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=p31 lab=XR}
C {lab_pin.sym} 980 200 0 0 {name=p32 lab=VDD}
C {lab_pin.sym} 1020 230 0 0 {name=p33 lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=p34 lab=VSS}
T {quarter of the CS switch, gate at VDD, below the foot as in the cell} 1040 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MRF l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=p35 lab=VBN}
C {lab_pin.sym} 1380 200 0 0 {name=p36 lab=VBN}
C {lab_pin.sym} 1420 230 0 0 {name=p37 lab=XR}
C {lab_pin.sym} 1420 200 0 0 {name=p38 lab=VSS}
T {quarter of the CS foot, diode: VBN, 40 uA here is 160 uA in a foot} 1440 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 500 0 0 {name=CV model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 470 0 0 {name=p39 lab=VBN}
C {lab_pin.sym} 200 530 0 0 {name=p40 lab=VSS}
T {0.6 pF: holds VBN against the feet kick-back} 240 550 0 0 0.2 0.2 {}
