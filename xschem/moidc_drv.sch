v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tapered output driver, three inverters of fanout about 2, its first node held to the other driver's by a cross-coupled inverter} -200 -360 0 0 0.3 0.3 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -200 -270 0 0 {name=p2 lab=OUT}
C {ipin.sym} -200 -240 0 0 {name=p29 lab=XI}
C {opin.sym} -200 -210 0 0 {name=p30 lab=XO}
C {iopin.sym} -200 -180 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 -150 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MP1 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -70 0 0 {name=p5 lab=XO}
C {lab_pin.sym} 180 -100 0 0 {name=p6 lab=IN}
C {lab_pin.sym} 220 -130 0 0 {name=p7 lab=VDD}
C {lab_pin.sym} 220 -100 0 0 {name=p8 lab=VDD}
T {x1, P/N 2.4; 3.4 um of gate on SH, fanout 1: the 0.3u NMOS it replaces gave 100 ps edges and the chain's largest mismatch term} 240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=p9 lab=XO}
C {lab_pin.sym} 580 -100 0 0 {name=p10 lab=IN}
C {lab_pin.sym} 620 -70 0 0 {name=p11 lab=VSS}
C {lab_pin.sym} 620 -100 0 0 {name=p12 lab=VSS}
T {x1} 640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MP2 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 0 {name=p13 lab=B}
C {lab_pin.sym} 980 -100 0 0 {name=p14 lab=XO}
C {lab_pin.sym} 1020 -130 0 0 {name=p15 lab=VDD}
C {lab_pin.sym} 1020 -100 0 0 {name=p16 lab=VDD}
T {x2, fanout 2} 1040 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -100 0 0 {name=MN2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 0 {name=p17 lab=B}
C {lab_pin.sym} 1380 -100 0 0 {name=p18 lab=XO}
C {lab_pin.sym} 1420 -70 0 0 {name=p19 lab=VSS}
C {lab_pin.sym} 1420 -100 0 0 {name=p20 lab=VSS}
T {x2} 1440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MP3 l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=p21 lab=OUT}
C {lab_pin.sym} 180 200 0 0 {name=p22 lab=B}
C {lab_pin.sym} 220 170 0 0 {name=p23 lab=VDD}
C {lab_pin.sym} 220 200 0 0 {name=p24 lab=VDD}
T {x4: 40 fF load, the sense network end and wire, about 80 fF} 240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MN3 l=0.13u w=4.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=p25 lab=OUT}
C {lab_pin.sym} 580 200 0 0 {name=p26 lab=B}
C {lab_pin.sym} 620 230 0 0 {name=p27 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=p28 lab=VSS}
T {x4} 640 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MKP l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 230 0 0 {name=p31 lab=XO}
C {lab_pin.sym} 980 200 0 0 {name=p32 lab=XI}
C {lab_pin.sym} 1020 170 0 0 {name=p33 lab=VDD}
C {lab_pin.sym} 1020 200 0 0 {name=p34 lab=VDD}
T {coupler from the other driver's first node: pulls the two crossings together, so that the chains' common error is divided down (chain bench, 1.0 to 2.2 points of spread over corners down to 0.4). P/N 1.6, not 2.5: the coupler's own rise and fall strengths add to both outputs alike; 1.6 leaves the locked loop's common error within 0.2 % wherever it locks at tt, slow and fast (loop bench), and the power at tt 2.35 mW} 1040 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MKN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=p35 lab=XO}
C {lab_pin.sym} 1380 200 0 0 {name=p36 lab=XI}
C {lab_pin.sym} 1420 230 0 0 {name=p37 lab=VSS}
C {lab_pin.sym} 1420 200 0 0 {name=p38 lab=VSS}
T {twice x1's NMOS: at four times x1's NMOS the pair latches and the outputs stick, and at three times the common error at slow, 2 GHz grows to -1.4 % (chain bench)} 1440 250 0 0 0.2 0.2 {}
