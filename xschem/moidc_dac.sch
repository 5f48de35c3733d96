v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=T4}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=T3}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=T2}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=T1}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=T0}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=IREF}
C {opin.sym} -400 -220 0 0 {name=p7 lab=SNM}
C {opin.sym} -400 -190 0 0 {name=p8 lab=SNP}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 -130 0 0 {name=p10 lab=VSS}
T {5-bit sign-magnitude current DAC: T4 sign, T3..T0 magnitude, unit Iu = IREF/16} -400 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MREF l=4u w=10.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 20 -270 0 0 {name=l12 lab=IREF}
C {lab_pin.sym} -20 -300 0 0 {name=l13 lab=IREF}
C {lab_pin.sym} 20 -300 0 0 {name=l14 lab=VDD}
T {reference 21.6 units wide, long L: the units, drains near 0.2 V, carry more than the ratio gives; this sets 0.1 % per code at tt} 40 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MU0_0 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 220 -270 0 0 {name=l16 lab=D0}
C {lab_pin.sym} 180 -300 0 0 {name=l17 lab=IREF}
C {lab_pin.sym} 220 -300 0 0 {name=l18 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -300 0 0 {name=MU1_0 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -330 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 340 -270 0 0 {name=l20 lab=D1}
C {lab_pin.sym} 300 -300 0 0 {name=l21 lab=IREF}
C {lab_pin.sym} 340 -300 0 0 {name=l22 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -300 0 0 {name=MU1_1 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -330 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 460 -270 0 0 {name=l24 lab=D1}
C {lab_pin.sym} 420 -300 0 0 {name=l25 lab=IREF}
C {lab_pin.sym} 460 -300 0 0 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -300 0 0 {name=MU2_0 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -330 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 580 -270 0 0 {name=l28 lab=D2}
C {lab_pin.sym} 540 -300 0 0 {name=l29 lab=IREF}
C {lab_pin.sym} 580 -300 0 0 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -300 0 0 {name=MU2_1 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -330 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 700 -270 0 0 {name=l32 lab=D2}
C {lab_pin.sym} 660 -300 0 0 {name=l33 lab=IREF}
C {lab_pin.sym} 700 -300 0 0 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MU2_2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 820 -270 0 0 {name=l36 lab=D2}
C {lab_pin.sym} 780 -300 0 0 {name=l37 lab=IREF}
C {lab_pin.sym} 820 -300 0 0 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -300 0 0 {name=MU2_3 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -330 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 940 -270 0 0 {name=l40 lab=D2}
C {lab_pin.sym} 900 -300 0 0 {name=l41 lab=IREF}
C {lab_pin.sym} 940 -300 0 0 {name=l42 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -300 0 0 {name=MU3_0 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -330 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1060 -270 0 0 {name=l44 lab=D3}
C {lab_pin.sym} 1020 -300 0 0 {name=l45 lab=IREF}
C {lab_pin.sym} 1060 -300 0 0 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -300 0 0 {name=MU3_1 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -330 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1180 -270 0 0 {name=l48 lab=D3}
C {lab_pin.sym} 1140 -300 0 0 {name=l49 lab=IREF}
C {lab_pin.sym} 1180 -300 0 0 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -300 0 0 {name=MU3_2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -330 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1300 -270 0 0 {name=l52 lab=D3}
C {lab_pin.sym} 1260 -300 0 0 {name=l53 lab=IREF}
C {lab_pin.sym} 1300 -300 0 0 {name=l54 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=MU3_3 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1420 -270 0 0 {name=l56 lab=D3}
C {lab_pin.sym} 1380 -300 0 0 {name=l57 lab=IREF}
C {lab_pin.sym} 1420 -300 0 0 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -300 0 0 {name=MU3_4 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 -330 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1540 -270 0 0 {name=l60 lab=D3}
C {lab_pin.sym} 1500 -300 0 0 {name=l61 lab=IREF}
C {lab_pin.sym} 1540 -300 0 0 {name=l62 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -300 0 0 {name=MU3_5 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -330 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1660 -270 0 0 {name=l64 lab=D3}
C {lab_pin.sym} 1620 -300 0 0 {name=l65 lab=IREF}
C {lab_pin.sym} 1660 -300 0 0 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -300 0 0 {name=MU3_6 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -330 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 1780 -270 0 0 {name=l68 lab=D3}
C {lab_pin.sym} 1740 -300 0 0 {name=l69 lab=IREF}
C {lab_pin.sym} 1780 -300 0 0 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -300 0 0 {name=MU3_7 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 -330 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 1900 -270 0 0 {name=l72 lab=D3}
C {lab_pin.sym} 1860 -300 0 0 {name=l73 lab=IREF}
C {lab_pin.sym} 1900 -300 0 0 {name=l74 lab=VDD}
T {unit sources: one instance per unit (1, 2, 4, 8), each its own mismatch draw} 200 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MON0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l75 lab=D0}
C {lab_pin.sym} 220 -70 0 0 {name=l76 lab=BUS}
C {lab_pin.sym} 180 -100 0 0 {name=l77 lab=T0}
C {lab_pin.sym} 220 -100 0 0 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 20 0 0 {name=MOFF0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -10 0 0 {name=l79 lab=D0}
C {lab_pin.sym} 220 50 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 180 20 0 0 {name=l81 lab=T0B}
C {lab_pin.sym} 220 20 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -100 0 0 {name=MON1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -130 0 0 {name=l83 lab=D1}
C {lab_pin.sym} 460 -70 0 0 {name=l84 lab=BUS}
C {lab_pin.sym} 420 -100 0 0 {name=l85 lab=T1}
C {lab_pin.sym} 460 -100 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 20 0 0 {name=MOFF1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -10 0 0 {name=l87 lab=D1}
C {lab_pin.sym} 460 50 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 420 20 0 0 {name=l89 lab=T1B}
C {lab_pin.sym} 460 20 0 0 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -100 0 0 {name=MON2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -130 0 0 {name=l91 lab=D2}
C {lab_pin.sym} 700 -70 0 0 {name=l92 lab=BUS}
C {lab_pin.sym} 660 -100 0 0 {name=l93 lab=T2}
C {lab_pin.sym} 700 -100 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 20 0 0 {name=MOFF2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -10 0 0 {name=l95 lab=D2}
C {lab_pin.sym} 700 50 0 0 {name=l96 lab=VSS}
C {lab_pin.sym} 660 20 0 0 {name=l97 lab=T2B}
C {lab_pin.sym} 700 20 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -100 0 0 {name=MON3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -130 0 0 {name=l99 lab=D3}
C {lab_pin.sym} 940 -70 0 0 {name=l100 lab=BUS}
C {lab_pin.sym} 900 -100 0 0 {name=l101 lab=T3}
C {lab_pin.sym} 940 -100 0 0 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 20 0 0 {name=MOFF3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -10 0 0 {name=l103 lab=D3}
C {lab_pin.sym} 940 50 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 900 20 0 0 {name=l105 lab=T3B}
C {lab_pin.sym} 940 20 0 0 {name=l106 lab=VSS}
T {steering NMOS: a unit whose bit is 0 flows to VSS, so code 0 injects nothing} 200 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=MSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 0 {name=l107 lab=BUS}
C {lab_pin.sym} 220 190 0 0 {name=l108 lab=SNP}
C {lab_pin.sym} 180 160 0 0 {name=l109 lab=T4B}
C {lab_pin.sym} 220 160 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 160 0 0 {name=MSN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 130 0 0 {name=l111 lab=BUS}
C {lab_pin.sym} 460 190 0 0 {name=l112 lab=SNM}
C {lab_pin.sym} 420 160 0 0 {name=l113 lab=T4}
C {lab_pin.sym} 460 160 0 0 {name=l114 lab=VSS}
T {sign: T4 low steers into SNP (VC and D(CKP_OUT) rise), T4 high into SNM} 200 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 320 0 0 {name=MIPT0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 220 350 0 0 {name=l116 lab=T0B}
C {lab_pin.sym} 180 320 0 0 {name=l117 lab=T0}
C {lab_pin.sym} 220 320 0 0 {name=l118 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 420 0 0 {name=MINT0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 390 0 0 {name=l119 lab=T0B}
C {lab_pin.sym} 220 450 0 0 {name=l120 lab=VSS}
C {lab_pin.sym} 180 420 0 0 {name=l121 lab=T0}
C {lab_pin.sym} 220 420 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 320 0 0 {name=MIPT1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 420 350 0 0 {name=l124 lab=T1B}
C {lab_pin.sym} 380 320 0 0 {name=l125 lab=T1}
C {lab_pin.sym} 420 320 0 0 {name=l126 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 420 0 0 {name=MINT1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 390 0 0 {name=l127 lab=T1B}
C {lab_pin.sym} 420 450 0 0 {name=l128 lab=VSS}
C {lab_pin.sym} 380 420 0 0 {name=l129 lab=T1}
C {lab_pin.sym} 420 420 0 0 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 320 0 0 {name=MIPT2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 290 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 620 350 0 0 {name=l132 lab=T2B}
C {lab_pin.sym} 580 320 0 0 {name=l133 lab=T2}
C {lab_pin.sym} 620 320 0 0 {name=l134 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 420 0 0 {name=MINT2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 390 0 0 {name=l135 lab=T2B}
C {lab_pin.sym} 620 450 0 0 {name=l136 lab=VSS}
C {lab_pin.sym} 580 420 0 0 {name=l137 lab=T2}
C {lab_pin.sym} 620 420 0 0 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 320 0 0 {name=MIPT3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 820 350 0 0 {name=l140 lab=T3B}
C {lab_pin.sym} 780 320 0 0 {name=l141 lab=T3}
C {lab_pin.sym} 820 320 0 0 {name=l142 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 420 0 0 {name=MINT3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 390 0 0 {name=l143 lab=T3B}
C {lab_pin.sym} 820 450 0 0 {name=l144 lab=VSS}
C {lab_pin.sym} 780 420 0 0 {name=l145 lab=T3}
C {lab_pin.sym} 820 420 0 0 {name=l146 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 320 0 0 {name=MIPT4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 290 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 1020 350 0 0 {name=l148 lab=T4B}
C {lab_pin.sym} 980 320 0 0 {name=l149 lab=T4}
C {lab_pin.sym} 1020 320 0 0 {name=l150 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 420 0 0 {name=MINT4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 390 0 0 {name=l151 lab=T4B}
C {lab_pin.sym} 1020 450 0 0 {name=l152 lab=VSS}
C {lab_pin.sym} 980 420 0 0 {name=l153 lab=T4}
C {lab_pin.sym} 1020 420 0 0 {name=l154 lab=VSS}
T {code inverters, minimum size} 200 480 0 0 0.2 0.2 {}
