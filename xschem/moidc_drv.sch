v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tapered output driver, three inverters x1 x4 x16} -200 -360 0 0 0.3 0.3 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -200 -270 0 0 {name=p2 lab=OUT}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MP1 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -70 0 0 {name=p5 lab=A}
C {lab_pin.sym} 180 -100 0 0 {name=p6 lab=IN}
C {lab_pin.sym} 220 -130 0 0 {name=p7 lab=VDD}
C {lab_pin.sym} 220 -100 0 0 {name=p8 lab=VDD}
T {x1, P/N 2.5 for a VDD/2 threshold} 240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=p9 lab=A}
C {lab_pin.sym} 580 -100 0 0 {name=p10 lab=IN}
C {lab_pin.sym} 620 -70 0 0 {name=p11 lab=VSS}
C {lab_pin.sym} 620 -100 0 0 {name=p12 lab=VSS}
T {x1, small input load on SH} 640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MP2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 0 {name=p13 lab=B}
C {lab_pin.sym} 980 -100 0 0 {name=p14 lab=A}
C {lab_pin.sym} 1020 -130 0 0 {name=p15 lab=VDD}
C {lab_pin.sym} 1020 -100 0 0 {name=p16 lab=VDD}
T {x4} 1040 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -100 0 0 {name=MN2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 0 {name=p17 lab=B}
C {lab_pin.sym} 1380 -100 0 0 {name=p18 lab=A}
C {lab_pin.sym} 1420 -70 0 0 {name=p19 lab=VSS}
C {lab_pin.sym} 1420 -100 0 0 {name=p20 lab=VSS}
T {x4} 1440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MP3 l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=p21 lab=OUT}
C {lab_pin.sym} 180 200 0 0 {name=p22 lab=B}
C {lab_pin.sym} 220 170 0 0 {name=p23 lab=VDD}
C {lab_pin.sym} 220 200 0 0 {name=p24 lab=VDD}
T {x16: 40 fF load plus the sense network end, about 70 fF} 240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MN3 l=0.13u w=4.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=p25 lab=OUT}
C {lab_pin.sym} 580 200 0 0 {name=p26 lab=B}
C {lab_pin.sym} 620 230 0 0 {name=p27 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=p28 lab=VSS}
T {x16} 640 250 0 0 0.2 0.2 {}
