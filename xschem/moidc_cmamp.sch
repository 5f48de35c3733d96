v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {common-error amplifier: PMOS pair into an NMOS mirror, NMOS output stage; the integrating capacitor from INT to OUT is in moidc_cmnet} -400 -500 0 0 0.3 0.3 {}
C {ipin.sym} -400 -410 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 -350 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=EN}
C {opin.sym} -400 -290 0 0 {name=p5 lab=OUT}
C {iopin.sym} -400 -260 0 0 {name=p6 lab=INT}
C {iopin.sym} -400 -230 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -200 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=MBN l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VSS}
T {bias leg: one 1u finger of the bias block's IBIAS diode (MN0 5u/2u, 10 uA) at its 2u length: sinks 2 uA from MBP} 40 -365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -400 0 0 {name=MBP l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -430 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 300 -400 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 340 -370 0 1 {name=l7 lab=IB}
C {lab_pin.sym} 340 -400 0 1 {name=l8 lab=VDD}
T {PMOS diode of the 2 uA: the unit of the tail and the output source} 360 -365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -400 0 0 {name=MT l=2u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -430 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 620 -400 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 660 -370 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 660 -400 0 1 {name=l12 lab=VDD}
T {tail: six units, 12 uA; 6 uA a side keeps the first stage's own poles (mirror, pair drains) high enough that the amplifier adds about 20 deg of lag at the loop's crossover} 680 -365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -400 0 0 {name=M1 l=2.8u w=140u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -430 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 940 -400 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 980 -370 0 1 {name=l15 lab=MIRROR}
C {lab_pin.sym} 980 -400 0 1 {name=l16 lab=TAIL}
T {input pair, 392 um2 each: sigma(dVT) 2.2 mV um x sqrt(2) / 19.8 um = 0.16 mV; W/L 50 keeps it in weak inversion (gm/Id about 18 /V); body on TAIL for headroom at slow, where the inputs sit at 0.3 VDD = 0.32 V} 1000 -365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -400 0 0 {name=M2 l=2.8u w=140u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -430 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} 1260 -400 0 0 {name=l18 lab=INP}
C {lab_pin.sym} 1300 -370 0 1 {name=l19 lab=INT}
C {lab_pin.sym} 1300 -400 0 1 {name=l20 lab=TAIL}
T {matched to M1} 1320 -365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M3 l=16u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l21 lab=MIRROR}
C {lab_pin.sym} -20 -100 0 0 {name=l22 lab=MIRROR}
C {lab_pin.sym} 20 -70 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=l24 lab=VSS}
T {load mirror in strong inversion (W/L 0.375 at 6 uA): its gm is a third of the pair's, so its 0.56 mV VT spread adds about 0.15 mV at the input; L 16u for first-stage gain (about 40 dB)} 40 -65 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -100 0 0 {name=M4 l=16u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -130 0 1 {name=l25 lab=INT}
C {lab_pin.sym} 300 -100 0 0 {name=l26 lab=MIRROR}
C {lab_pin.sym} 340 -70 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 340 -100 0 1 {name=l28 lab=VSS}
T {matched to M3} 360 -65 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -100 0 0 {name=M5 l=16u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -130 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} 620 -100 0 0 {name=l30 lab=INT}
C {lab_pin.sym} 660 -70 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 660 -100 0 1 {name=l32 lab=VSS}
T {output NMOS, a copy of M4 at the same 6 uA: INT sits at the mirror voltage at every corner, so the systematic offset is under 0.06 mV (a 2u/4u device left 0.5 mV)} 680 -65 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -100 0 0 {name=M6 l=2u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -130 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 940 -100 0 0 {name=l34 lab=IB}
C {lab_pin.sym} 980 -70 0 1 {name=l35 lab=OUT}
C {lab_pin.sym} 980 -100 0 1 {name=l36 lab=VDD}
T {output source: three units, 6 uA; OUT drives only the actuator's gates, the hold gate and the integrating capacitor. The output stage stays on while EN is low: switching it kicked IB and VCM at EN} 1000 -65 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -100 0 0 {name=MPARK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -130 0 1 {name=l37 lab=INT}
C {lab_pin.sym} 1260 -100 0 0 {name=l38 lab=ENB}
C {lab_pin.sym} 1300 -70 0 1 {name=l39 lab=MIRROR}
C {lab_pin.sym} 1300 -100 0 1 {name=l40 lab=VSS}
T {parks INT at the mirror voltage while EN is low: the output stage then matches M6 and the integrator restarts balanced} 1320 -65 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l42 lab=EN}
C {lab_pin.sym} 20 230 0 1 {name=l43 lab=ENB}
C {lab_pin.sym} 20 200 0 1 {name=l44 lab=VDD}
T {enable inverter} 40 235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 170 0 1 {name=l45 lab=ENB}
C {lab_pin.sym} 300 200 0 0 {name=l46 lab=EN}
C {lab_pin.sym} 340 230 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 340 200 0 1 {name=l48 lab=VSS}
T {enable inverter} 360 235 0 0 0.15 0.15 {}
T {Amplifier, from the cmpm bench (schematic, 2 GHz): offset over 30 mismatch samples at tt (cmpm bench, DC point)
sigma 0.31 mV at the input, 3 sigma 0.93 mV, above the 0.6 mV aimed at: the pair alone gives 0.16 mV sigma, the mirror
0.16 mV. At 2 x 800 um2 of pair (200u/4u) and a 6u/24u mirror, 3 sigma was 0.65 mV but the loop's margin fell to 42 deg
at tt (the inputs' 4 pF and the slower mirror), so the pair stays at 392 um2. Systematic offset under 0.07 mV at tt,
slow and fast. Gain 74, 74, 67 dB (tt, slow, fast). Current 2 + 12 + 6 = 20 uA, 24 uW at tt.} -400 -620 0 0 0.15 0.15 {}
