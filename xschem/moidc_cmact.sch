v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {common-error actuator: a skew inverter from each driver's input onto its first node, both paths alike, its pull-down strength set by VCM through an NMOS foot and its pull-up through a PMOS head} -400 -500 0 0 0.3 0.3 {}
C {ipin.sym} -400 -410 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 -350 0 0 {name=p3 lab=VCM}
C {iopin.sym} -400 -320 0 0 {name=p4 lab=XP}
C {iopin.sym} -400 -290 0 0 {name=p5 lab=XN}
C {iopin.sym} -400 -260 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -230 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=MNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=XP}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=NP}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VSS}
T {switch of the pull-down stack: on only while XP falls (INP high), so no static current; 1u, as the driver's own x1 NMOS; its gate is the actuator's main cost, 29 uW more in the chains at 2 GHz tt} 40 -365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -400 0 0 {name=MNPV l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -430 0 1 {name=l5 lab=NP}
C {lab_pin.sym} 300 -400 0 0 {name=l6 lab=VCM}
C {lab_pin.sym} 340 -370 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 340 -400 0 1 {name=l8 lab=VSS}
T {foot: strength from VCM; higher VCM speeds XP's fall and shortens CKP_OUT's high time} 360 -365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -400 0 0 {name=MPP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -430 0 1 {name=l9 lab=PP}
C {lab_pin.sym} 620 -400 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 660 -370 0 1 {name=l11 lab=XP}
C {lab_pin.sym} 660 -400 0 1 {name=l12 lab=VDD}
T {switch of the pull-up stack: on only while XP rises} 680 -365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -400 0 0 {name=MPPV l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -430 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 940 -400 0 0 {name=l14 lab=VCM}
C {lab_pin.sym} 980 -370 0 1 {name=l15 lab=PP}
C {lab_pin.sym} 980 -400 0 1 {name=l16 lab=VDD}
T {head: lower VCM speeds XP's rise and lengthens the high time; P/N 1.5 balances the two at VCM near VDD/2} 1000 -365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l17 lab=XN}
C {lab_pin.sym} -20 -100 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 20 -70 0 1 {name=l19 lab=NN}
C {lab_pin.sym} 20 -100 0 1 {name=l20 lab=VSS}
T {CKN path: same stacks} 40 -65 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -100 0 0 {name=MNNV l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -130 0 1 {name=l21 lab=NN}
C {lab_pin.sym} 300 -100 0 0 {name=l22 lab=VCM}
C {lab_pin.sym} 340 -70 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 340 -100 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -100 0 0 {name=MPN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -130 0 1 {name=l25 lab=PN}
C {lab_pin.sym} 620 -100 0 0 {name=l26 lab=INN}
C {lab_pin.sym} 660 -70 0 1 {name=l27 lab=XN}
C {lab_pin.sym} 660 -100 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -100 0 0 {name=MPNV l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -130 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 940 -100 0 0 {name=l30 lab=VCM}
C {lab_pin.sym} 980 -70 0 1 {name=l31 lab=PN}
C {lab_pin.sym} 980 -100 0 1 {name=l32 lab=VDD}
T {Actuator, from the cmact bench (VC at VREF, 50 % in, schematic). 2 GHz: balance VCM0 0.607 / 0.598 / 0.663 V (tt / slow / fast),
d(Dp+Dn)/dVCM -22.9 / -23.4 / -13.3 points/V, d(Dp-Dn)/dVCM under 0.09 points/V (ratio 0.0001 / 0.004 / 0.0004, row 0.05);
c at the swing's ends (VCM 0.2 V and VDD - 0.2 V): +1.86/-2.17, +3.19/-3.41, +1.53/-1.48 %. 0.8 GHz: c +0.74/-0.87, +1.16/-1.27,
+0.62/-0.60 %: the actuator shifts edges by a time (about 3.7 ps each way at fast), so its range in duty shrinks with the clock.
Power at its balance, against the deck without it: 28 / 18 / 2 uW at 2 GHz (the chains drive its switches' gates; its stacks
shorten the first nodes' edges, so the drivers' crowbar current falls). An NMOS sink alone (1u, gate VCM) moved c by -0.5 %
for 17 uW of static current and cannot lengthen; this stack moves both ways with no static current.} -400 -620 0 0 0.15 0.15 {}
