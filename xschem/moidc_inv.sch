v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sharpening inverter, switching threshold near VDD/2} -200 -260 0 0 0.3 0.3 {}
T {PMOS 2.5x the NMOS width: threshold near VDD/2; this ratio also sets the common error of the locked loop} 60 -80 0 0 0.2 0.2 {}
T {minimum length for speed} 60 60 0 0 0.2 0.2 {}
C {iopin.sym} -200 -180 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -150 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -120 0 0 {name=p3 lab=IN}
C {opin.sym} -120 -120 0 0 {name=p4 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=p5 lab=VDD}
C {lab_pin.sym} -20 -60 0 0 {name=p6 lab=IN}
C {lab_pin.sym} 20 -30 0 0 {name=p7 lab=OUT}
C {lab_pin.sym} 20 -60 0 0 {name=p8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=p9 lab=OUT}
C {lab_pin.sym} -20 60 0 0 {name=p10 lab=IN}
C {lab_pin.sym} 20 90 0 0 {name=p11 lab=VSS}
C {lab_pin.sym} 20 60 0 0 {name=p12 lab=VSS}
