v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense resistors with pre-filter, integrating and ground capacitors, level-shift resistors, VC tie to the balance point} -400 -500 0 0 0.3 0.3 {}
C {ipin.sym} -400 -410 0 0 {name=p1 lab=SENSEP}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=SENSEN}
C {iopin.sym} -400 -350 0 0 {name=p3 lab=SNM}
C {iopin.sym} -400 -320 0 0 {name=p4 lab=SNP}
C {iopin.sym} -400 -290 0 0 {name=p5 lab=VC}
C {ipin.sym} -400 -260 0 0 {name=p6 lab=EN}
C {ipin.sym} -400 -230 0 0 {name=p7 lab=VREF}
C {opin.sym} -400 -140 0 0 {name=p10 lab=END}
C {iopin.sym} -400 -200 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 -170 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/rsil.sym} 0 -400 0 0 {name=RSP1 w=0.5e-6 l=184.4e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 0 {name=l1 lab=SENSEP}
C {lab_pin.sym} 0 -370 0 1 {name=l2 lab=P1}
T {Rs segment 2.5 kohm: eight make Rs = 20 kohm, under 33 kohm for the driver load} 40 -365 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 320 -400 0 0 {name=RSP2 w=0.5e-6 l=184.4e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -430 0 0 {name=l3 lab=P1}
C {lab_pin.sym} 320 -370 0 1 {name=l4 lab=P2}
C {sg13g2_pr/rsil.sym} 640 -400 0 0 {name=RSP3 w=0.5e-6 l=184.4e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -430 0 0 {name=l5 lab=P2}
C {lab_pin.sym} 640 -370 0 1 {name=l6 lab=P3}
C {sg13g2_pr/rsil.sym} 960 -400 0 0 {name=RSP4 w=0.5e-6 l=184.4e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -430 0 0 {name=l7 lab=P3}
C {lab_pin.sym} 960 -370 0 1 {name=l8 lab=PMID}
C {sg13g2_pr/rsil.sym} 1280 -400 0 0 {name=RSP5 w=0.5e-6 l=184.4e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -430 0 0 {name=l9 lab=PMID}
C {lab_pin.sym} 1280 -370 0 1 {name=l10 lab=P5}
C {sg13g2_pr/rsil.sym} 1600 -400 0 0 {name=RSP6 w=0.5e-6 l=184.4e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -430 0 0 {name=l11 lab=P5}
C {lab_pin.sym} 1600 -370 0 1 {name=l12 lab=P6}
C {sg13g2_pr/rsil.sym} 1920 -400 0 0 {name=RSP7 w=0.5e-6 l=184.4e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 -430 0 0 {name=l13 lab=P6}
C {lab_pin.sym} 1920 -370 0 1 {name=l14 lab=P7}
C {sg13g2_pr/rsil.sym} 2240 -400 0 0 {name=RSP8 w=0.5e-6 l=184.4e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 -430 0 0 {name=l15 lab=P7}
C {lab_pin.sym} 2240 -370 0 1 {name=l16 lab=SNM}
C {sg13g2_pr/rsil.sym} 0 -200 0 0 {name=RSN1 w=0.5e-6 l=184.4e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l17 lab=SENSEN}
C {lab_pin.sym} 0 -170 0 1 {name=l18 lab=N1}
T {Rs segment 2.5 kohm: eight make Rs = 20 kohm, under 33 kohm for the driver load} 40 -165 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 320 -200 0 0 {name=RSN2 w=0.5e-6 l=184.4e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -230 0 0 {name=l19 lab=N1}
C {lab_pin.sym} 320 -170 0 1 {name=l20 lab=N2}
C {sg13g2_pr/rsil.sym} 640 -200 0 0 {name=RSN3 w=0.5e-6 l=184.4e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -230 0 0 {name=l21 lab=N2}
C {lab_pin.sym} 640 -170 0 1 {name=l22 lab=N3}
C {sg13g2_pr/rsil.sym} 960 -200 0 0 {name=RSN4 w=0.5e-6 l=184.4e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -230 0 0 {name=l23 lab=N3}
C {lab_pin.sym} 960 -170 0 1 {name=l24 lab=NMID}
C {sg13g2_pr/rsil.sym} 1280 -200 0 0 {name=RSN5 w=0.5e-6 l=184.4e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -230 0 0 {name=l25 lab=NMID}
C {lab_pin.sym} 1280 -170 0 1 {name=l26 lab=N5}
C {sg13g2_pr/rsil.sym} 1600 -200 0 0 {name=RSN6 w=0.5e-6 l=184.4e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -230 0 0 {name=l27 lab=N5}
C {lab_pin.sym} 1600 -170 0 1 {name=l28 lab=N6}
C {sg13g2_pr/rsil.sym} 1920 -200 0 0 {name=RSN7 w=0.5e-6 l=184.4e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 -230 0 0 {name=l29 lab=N6}
C {lab_pin.sym} 1920 -170 0 1 {name=l30 lab=N7}
C {sg13g2_pr/rsil.sym} 2240 -200 0 0 {name=RSN8 w=0.5e-6 l=184.4e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 -230 0 0 {name=l31 lab=N7}
C {lab_pin.sym} 2240 -170 0 1 {name=l32 lab=SNP}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=RLM1 w=0.5e-6 l=184.4e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l33 lab=SNM}
C {lab_pin.sym} 0 30 0 1 {name=l34 lab=LM1}
T {Rls segment: four make Rls = Rs/2, input common mode 0.2 V} 40 35 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 320 0 0 0 {name=RLM2 w=0.5e-6 l=184.4e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -30 0 0 {name=l35 lab=LM1}
C {lab_pin.sym} 320 30 0 1 {name=l36 lab=LM2}
C {sg13g2_pr/rsil.sym} 640 0 0 0 {name=RLM3 w=0.5e-6 l=184.4e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l37 lab=LM2}
C {lab_pin.sym} 640 30 0 1 {name=l38 lab=LM3}
C {sg13g2_pr/rsil.sym} 960 0 0 0 {name=RLM4 w=0.5e-6 l=184.4e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l39 lab=LM3}
C {lab_pin.sym} 960 30 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/rsil.sym} 1280 0 0 0 {name=RLP1 w=0.5e-6 l=184.4e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l41 lab=SNP}
C {lab_pin.sym} 1280 30 0 1 {name=l42 lab=LP1}
T {Rls segment: four make Rls = Rs/2, input common mode 0.2 V} 1320 35 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 1600 0 0 0 {name=RLP2 w=0.5e-6 l=184.4e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l43 lab=LP1}
C {lab_pin.sym} 1600 30 0 1 {name=l44 lab=LP2}
C {sg13g2_pr/rsil.sym} 1920 0 0 0 {name=RLP3 w=0.5e-6 l=184.4e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 -30 0 0 {name=l45 lab=LP2}
C {lab_pin.sym} 1920 30 0 1 {name=l46 lab=LP3}
C {sg13g2_pr/rsil.sym} 2240 0 0 0 {name=RLP4 w=0.5e-6 l=184.4e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 -30 0 0 {name=l47 lab=LP3}
C {lab_pin.sym} 2240 30 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CPP model=cap_cmim w=14.6e-6 l=14.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l49 lab=PMID}
C {lab_pin.sym} 0 230 0 1 {name=l50 lab=VSS}
T {Cp 0.32 pF at the middle of Rs: pre-filter pole near 97 MHz, 2.7 deg at the loop's highest crossover; VC ripple 1.4 mV p-p at 0.8 GHz (budget 2)} 40 235 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 320 200 0 0 {name=CPN model=cap_cmim w=14.6e-6 l=14.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l51 lab=NMID}
C {lab_pin.sym} 320 230 0 1 {name=l52 lab=VSS}
T {matched to CPP} 360 235 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 640 200 0 0 {name=CF model=cap_cmim w=14.5e-6 l=14.5e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 640 170 0 0 {name=l53 lab=CFX}
C {lab_pin.sym} 640 230 0 1 {name=l54 lab=VC}
T {Cf 5.1 pF in 16 units of 14.5 um, checkerboarded with Cg in the layout: Rs Cf = 102 ns at tt; see the loop analysis} 680 235 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 960 200 0 0 {name=CG model=cap_cmim w=14.5e-6 l=14.5e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 960 170 0 0 {name=l55 lab=CGX}
C {lab_pin.sym} 960 230 0 1 {name=l56 lab=VSS}
T {matched to CF} 1000 235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 200 0 0 {name=MTN l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 170 0 1 {name=l57 lab=VC}
C {lab_pin.sym} 1260 200 0 0 {name=l58 lab=ENB}
C {lab_pin.sym} 1300 230 0 1 {name=l59 lab=VREF}
C {lab_pin.sym} 1300 200 0 1 {name=l60 lab=VSS}
T {tie VC to the converter's reference VREF, the chains' balance point, while EN is low} 1320 235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MTP l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l61 lab=VC}
C {lab_pin.sym} 1580 200 0 0 {name=l62 lab=END}
C {lab_pin.sym} 1620 170 0 1 {name=l63 lab=VREF}
C {lab_pin.sym} 1620 200 0 1 {name=l64 lab=VDD}
T {PMOS half of the gate; both halves wide, about 0.5 kohm, sized when the amplifier's turn-on current still flowed through them} 1640 235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 200 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 230 0 1 {name=l65 lab=ENB}
C {lab_pin.sym} 1900 200 0 0 {name=l66 lab=ENR}
C {lab_pin.sym} 1940 170 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1940 200 0 1 {name=l68 lab=VDD}
T {delayed enable inverter: ENB falls 4.8 ns after EN rises at tt, about 6.5 ns at slow and 7 ns at ff, 105 C with wcs passives (loop bench, schematic)} 1960 235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 200 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 170 0 1 {name=l69 lab=ENB}
C {lab_pin.sym} 2220 200 0 0 {name=l70 lab=ENR}
C {lab_pin.sym} 2260 230 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2260 200 0 1 {name=l72 lab=VSS}
T {delayed enable inverter} 2280 235 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1280 500 0 0 {name=RDLY w=0.5e-6 l=167e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 470 0 0 {name=l120 lab=EN}
C {lab_pin.sym} 1280 530 0 1 {name=l121 lab=ENR}
T {100 kohm with CDLY: the VC tie and the SN tie let go 5 to 7 ns after EN rises, and END, the integrator's enable of the amplifier, releases its output stage at the same moment, so that nothing drives the tie and VC starts at VREF (the amplifier released at EN drove the tie 32 mV off at slow)} 1320 535 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 500 0 0 {name=CDLY model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 470 0 0 {name=l122 lab=ENR}
C {lab_pin.sym} 1600 530 0 1 {name=l123 lab=VSS}
T {50 fF} 1640 535 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 500 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 530 0 1 {name=l124 lab=END}
C {lab_pin.sym} 1900 500 0 0 {name=l125 lab=ENB}
C {lab_pin.sym} 1940 470 0 1 {name=l126 lab=VDD}
C {lab_pin.sym} 1940 500 0 1 {name=l127 lab=VDD}
T {second inverter: END, the delayed enable, also the amplifier's enable} 1960 535 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 500 0 0 {name=MIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 470 0 1 {name=l128 lab=END}
C {lab_pin.sym} 2220 500 0 0 {name=l129 lab=ENB}
C {lab_pin.sym} 2260 530 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 2260 500 0 1 {name=l131 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 500 0 0 {name=MSS l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 470 0 1 {name=l132 lab=SNM}
C {lab_pin.sym} 2540 500 0 0 {name=l133 lab=ENB}
C {lab_pin.sym} 2580 530 0 1 {name=l134 lab=SNP}
C {lab_pin.sym} 2580 500 0 1 {name=l135 lab=VSS}
T {ties SN- to SN+ while the loop is held, so that the integrator starts from a balanced input: without it VC stepped by (Dn - Dp) VDD / 3 at release. Wide, about 1 kohm: the two sense strings drive up to 27 uA through it when the outputs are stuck, and at 1u the amplifier's inputs sat 0.1 V apart at EN} 2600 535 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 0 800 0 0 {name=RZF w=0.5e-6 l=43e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l136 lab=SNM}
C {lab_pin.sym} 0 830 0 1 {name=l137 lab=CFX}
T {Rz 0.6 kohm in series with Cf: on this side of Cf it keeps the capacitor array's drops off SN-; its zero 1 / (2 pi Rz Cf) sits at 52 MHz, since a larger Rz rang the steep crossing more (0.9 to 2.4 kohm rang it with 9.9 to 19.9 points of overshoot; see the loop analysis)} 40 835 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 320 800 0 0 {name=RZG w=0.5e-6 l=43e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 770 0 0 {name=l138 lab=SNP}
C {lab_pin.sym} 320 830 0 1 {name=l139 lab=CGX}
T {matched to RZF: Rz + 1/(s Cg) from SN+ equals Rz + 1/(s Cf) from SN-, so VC = (V(CKN_OUT) - V(CKP_OUT)) (Rz + 1/(s Cf)) / Rs exactly} 360 835 0 0 0.15 0.15 {}
T {Outer loop (chain gains G = d(Dp - Dn)/dVC from the chain bench; the rest from AC runs of the core with VC held at the
lock point, sense ends driven differentially, schematic and extracted core, outside CI).
Integrator: VC = (V(CKN_OUT) - V(CKP_OUT)) (Rz + 1/(s Cf)) / Rs, so the loop gain is VDD G (1 + s Rz Cf) / (s Rs Cf).
Its integral crossover VDD G / (2 pi Rs Cf) spreads about 4.9 times over the crossings that the ranges allow, since
rsil's 3100 ppm/K and the passives' corners move Rs Cf by 2.4 times and the chain gain moves 2.5 times: 12 MHz at ss,
-40 C, 1.08 V with bcs passives, 0.8 GHz, 40 % in (G 5.2 /V, Rs Cf 74 ns), 5 MHz at tt, 2 GHz, 40 %, and 2.4 MHz at
ff, 105 C, 1.32 V with wcs passives, 2 GHz, 40 % (G 2.0 /V, Rs Cf 175 ns).
Phase inside the loop at the highest crossover: the converter's lag from VC to the foot currents (4.5 to 7 ns, the
foot diodes and the pair's far side through RD) about 25 deg, the amplifier with Cf (unity near 20 MHz) about 30 deg,
the pre-filter 7 deg, chain and half a period 4 deg; placing Rz on the SN side keeps the array's drops (CFX to CGX
328 fF) off the amplifier's inputs. The transistor loop on the extracted core rings there at about 20 MHz, near the
amplifier's unity, with an envelope time constant of 94 ns (crossings configuration), so its margin is smaller than
these terms suggest. A larger Rz, whose zero should add phase there, rang it more: 2.4, 1.8, 1.2, 0.9 and 0.6 kohm
gave overshoots of 19.9, 15.6, 11.7, 9.9 and 8.4 points, the first three no lock (extracted core, outside CI); that
cause is not analysed further.
At the lowest crossover Rs Cf / (VDD G) is about 60 ns, so the loop locks in about 3 of it after EN, later for the
output that settles away from 50 % with the common error. A larger 1 / (Rs Cf) speeds that end and rings the steep
end into a limit cycle (design-failures page): the spread, not the margin, is what bounds both.
Loop delay t_d, from VC to the sensed duty (the converter's mean lag, chain and half a 2 GHz period, pre-filter):
6.8, 7.4, 7.0 and 8.3 ns at tt, slow, fast and the hot crossing (converter bench, schematic, CI run of 1efe688,
with CDA and CDB at 0.34 pF; at 0.15 pF the converter's lag is about 1 ns shorter). A first-order loop through a lag
rings once its time constant falls under e t_d; the row loop_tau asks tau >= 3.3 t_d = 27.4 ns at the 2 GHz lock
points and tau <= 60 ns.} -400 -700 0 0 0.15 0.15 {}
