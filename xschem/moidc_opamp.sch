v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two-stage Miller amplifier, PMOS input pair, output stage parked while EN is low (the integrator drives EN from the sense network's delayed enable)} -400 -500 0 0 0.3 0.3 {}
C {ipin.sym} -400 -410 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -350 0 0 {name=p3 lab=OUT}
C {iopin.sym} -400 -320 0 0 {name=p4 lab=IB}
C {ipin.sym} -400 -290 0 0 {name=p5 lab=EN}
C {iopin.sym} -400 -260 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -230 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MB l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
T {bias diode: one 16u/2u unit carries the 10 uA sunk by the bias block, long L for mirror accuracy} 40 -365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -400 0 0 {name=MT l=2u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -370 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 300 -400 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 340 -430 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 340 -400 0 1 {name=l8 lab=VDD}
T {tail: two units, 20 uA} 360 -365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -400 0 0 {name=M1 l=2u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -370 0 1 {name=l9 lab=MIRROR}
C {lab_pin.sym} 620 -400 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 660 -430 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 660 -400 0 1 {name=l12 lab=VDD}
T {input pair: PMOS for the 0.2 V input common mode, 160 um2 each for offset, weak inversion for gm/Id} 680 -365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -400 0 0 {name=M2 l=2u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -370 0 1 {name=l13 lab=FIRST}
C {lab_pin.sym} 940 -400 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 980 -430 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 980 -400 0 1 {name=l16 lab=VDD}
T {matched to M1} 1000 -365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M3 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l17 lab=MIRROR}
C {lab_pin.sym} -20 -200 0 0 {name=l18 lab=MIRROR}
C {lab_pin.sym} 20 -170 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=l20 lab=VSS}
T {load mirror: 24 um2 each, since its mismatch sets most of the untrimmed offset (4 um2 read 0.86 % at 3 sigma against 0.6); L 3u for first-stage gain} 40 -165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -200 0 0 {name=M4 l=3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -230 0 1 {name=l21 lab=FIRST}
C {lab_pin.sym} 300 -200 0 0 {name=l22 lab=MIRROR}
C {lab_pin.sym} 340 -170 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 340 -200 0 1 {name=l24 lab=VSS}
T {matched to M3} 360 -165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -200 0 0 {name=M5 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -230 0 1 {name=l25 lab=OUT}
C {lab_pin.sym} 620 -200 0 0 {name=l26 lab=FIRST}
C {lab_pin.sym} 660 -170 0 1 {name=l27 lab=SRCN}
C {lab_pin.sym} 660 -200 0 1 {name=l28 lab=VSS}
T {output NMOS: 16u/1u in four fingers, at M4's current per square near 60 uA, so FIRST sits near the mirror voltage; 16 um2 of gate on FIRST (120 um2 as five M4 units) keeps the output pole well above the Cf loop's unity} 680 -165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -200 0 0 {name=M6 l=2u w=96u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -170 0 1 {name=l29 lab=DRP}
C {lab_pin.sym} 940 -200 0 0 {name=l30 lab=IB}
C {lab_pin.sym} 980 -230 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 980 -200 0 1 {name=l32 lab=VDD}
T {output current source: six MB units, 60 uA; wide for a low Vdsat for VC up to VDD-0.25 V; its source stays on VDD, so enabling does not step IB through its gate} 1000 -165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MSP l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l33 lab=OUT}
C {lab_pin.sym} -20 0 0 0 {name=l34 lab=ENB}
C {lab_pin.sym} 20 -30 0 1 {name=l35 lab=DRP}
C {lab_pin.sym} 20 0 0 1 {name=l36 lab=VDD}
T {enable switch in M6's drain, about 10 mV drop at 60 uA (a switch in its source lifted IB by 0.1 V through M6's gate at enable at ff, 105 C, starving the tail for 20 ns)} 40 35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MSN l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l37 lab=SRCN}
C {lab_pin.sym} 300 0 0 0 {name=l38 lab=EN}
C {lab_pin.sym} 340 30 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 340 0 0 1 {name=l40 lab=VSS}
T {enable switch: about 7 mV drop at 60 uA} 360 35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MPARK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l41 lab=FIRST}
C {lab_pin.sym} 620 0 0 0 {name=l42 lab=ENB}
C {lab_pin.sym} 660 30 0 1 {name=l43 lab=MIRROR}
C {lab_pin.sym} 660 0 0 1 {name=l44 lab=VSS}
T {parks FIRST at the mirror voltage while disabled, so the output stage restarts balanced} 680 35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 1 {name=l45 lab=ENB}
C {lab_pin.sym} 940 0 0 0 {name=l46 lab=EN}
C {lab_pin.sym} 980 -30 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 980 0 0 1 {name=l48 lab=VDD}
T {enable inverter} 1000 35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l49 lab=ENB}
C {lab_pin.sym} -20 200 0 0 {name=l50 lab=EN}
C {lab_pin.sym} 20 230 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l52 lab=VSS}
T {enable inverter} 40 235 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 320 200 0 0 {name=CC model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l53 lab=FIRST}
C {lab_pin.sym} 320 230 0 1 {name=l54 lab=ZERO}
T {Miller cap 0.79 pF: the Cf loop crosses unity near 20 MHz with 67, 69, 63 deg at tt, slow, fast (pm bench, schematic, drawn wire loads); at 0.6 pF the mirror's pole left 50 deg at fast} 360 235 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 640 200 0 0 {name=RZ1 w=0.5e-6 l=100e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 170 0 0 {name=l55 lab=ZERO}
C {lab_pin.sym} 640 230 0 1 {name=l56 lab=Z1}
T {nulling resistor 4.2 kohm in three 100 um bars: its left-half-plane zero sits on the output pole with Cf, the converter and the drawn VC wiring as load} 680 235 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 960 200 0 0 {name=RZ2 w=0.5e-6 l=100e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 170 0 0 {name=l57 lab=Z1}
C {lab_pin.sym} 960 230 0 1 {name=l58 lab=Z2}
C {sg13g2_pr/rsil.sym} 1280 200 0 0 {name=RZ3 w=0.5e-6 l=100e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 170 0 0 {name=l59 lab=Z2}
C {lab_pin.sym} 1280 230 0 1 {name=l60 lab=OUT}
T {The amplifier with Cf crosses unity near 20 MHz (pm bench, schematic), four times the outer loop's crossover at
tt and well above its highest, at ss, -40 C with bcs passives, 0.8 GHz. Its output carries the converter's gate through
12.5 kohm and the 4 uA current sources, with no DC load.} -400 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MPK l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l61 lab=DRP}
C {lab_pin.sym} 1580 0 0 0 {name=l62 lab=ENB}
C {lab_pin.sym} 1620 30 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l64 lab=VSS}
T {parks M6's current in VSS while disabled, so that M6 stays in saturation and its drain starts near VSS: from VDD its channel's charge stepped VC and VREF by 35 mV at enable (ff, 105 C)} 1640 35 0 0 0.15 0.15 {}
