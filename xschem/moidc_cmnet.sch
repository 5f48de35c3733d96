v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {common-error sense: output strings into SNP against a divider into SNM, level shift, pre-filter, integrating capacitor, EN-low hold} -400 -500 0 0 0.3 0.3 {}
C {ipin.sym} -400 -410 0 0 {name=p1 lab=SENSEP}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=SENSEN}
C {ipin.sym} -400 -350 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 -320 0 0 {name=p4 lab=SNP}
C {iopin.sym} -400 -290 0 0 {name=p5 lab=SNM}
C {iopin.sym} -400 -260 0 0 {name=p6 lab=VCM}
C {iopin.sym} -400 -230 0 0 {name=p7 lab=INT}
C {iopin.sym} -400 -200 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 -170 0 0 {name=p9 lab=VSS}
T {Rs = 120 kohm from each output in twelve rppd units of 10 kohm: the three at the output 0.5u x 19.1u, whose small capacitance keeps the string's switching loss at 2 GHz near 8 uW (the 2u unit throughout: 24 uW), the other nine 2u x 76.4u for matching (0.15 % a unit against 0.62 %). rppd, not rsil: a 120 kohm rsil string carries about 1.5 pF, which at 2 GHz costs about 75 uW a string in the drivers and puts a 4 MHz pole in the loop} 0 -1080 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 -1000 0 0 {name=RSP1 w=0.5e-6 l=19.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -1030 0 0 {name=l1 lab=SENSEP}
C {lab_pin.sym} 0 -970 0 1 {name=l2 lab=SP1}
C {sg13g2_pr/rppd.sym} 160 -1000 0 0 {name=RSP2 w=0.5e-6 l=19.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -1030 0 0 {name=l3 lab=SP1}
C {lab_pin.sym} 160 -970 0 1 {name=l4 lab=SP2}
C {sg13g2_pr/rppd.sym} 320 -1000 0 0 {name=RSP3 w=0.5e-6 l=19.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -1030 0 0 {name=l5 lab=SP2}
C {lab_pin.sym} 320 -970 0 1 {name=l6 lab=SP3}
C {sg13g2_pr/rppd.sym} 480 -1000 0 0 {name=RSP4 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -1030 0 0 {name=l7 lab=SP3}
C {lab_pin.sym} 480 -970 0 1 {name=l8 lab=SP4}
C {sg13g2_pr/rppd.sym} 640 -1000 0 0 {name=RSP5 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -1030 0 0 {name=l9 lab=SP4}
C {lab_pin.sym} 640 -970 0 1 {name=l10 lab=SP5}
C {sg13g2_pr/rppd.sym} 800 -1000 0 0 {name=RSP6 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -1030 0 0 {name=l11 lab=SP5}
C {lab_pin.sym} 800 -970 0 1 {name=l12 lab=PM}
C {sg13g2_pr/rppd.sym} 960 -1000 0 0 {name=RSP7 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -1030 0 0 {name=l13 lab=PM}
C {lab_pin.sym} 960 -970 0 1 {name=l14 lab=SP7}
C {sg13g2_pr/rppd.sym} 1120 -1000 0 0 {name=RSP8 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -1030 0 0 {name=l15 lab=SP7}
C {lab_pin.sym} 1120 -970 0 1 {name=l16 lab=SP8}
C {sg13g2_pr/rppd.sym} 1280 -1000 0 0 {name=RSP9 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -1030 0 0 {name=l17 lab=SP8}
C {lab_pin.sym} 1280 -970 0 1 {name=l18 lab=SP9}
C {sg13g2_pr/rppd.sym} 1440 -1000 0 0 {name=RSP10 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -1030 0 0 {name=l19 lab=SP9}
C {lab_pin.sym} 1440 -970 0 1 {name=l20 lab=SP10}
C {sg13g2_pr/rppd.sym} 1600 -1000 0 0 {name=RSP11 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -1030 0 0 {name=l21 lab=SP10}
C {lab_pin.sym} 1600 -970 0 1 {name=l22 lab=SP11}
C {sg13g2_pr/rppd.sym} 1760 -1000 0 0 {name=RSP12 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 -1030 0 0 {name=l23 lab=SP11}
C {lab_pin.sym} 1760 -970 0 1 {name=l24 lab=SNP}
T {matched to the SENSEP string} 0 -880 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 -800 0 0 {name=RSN1 w=0.5e-6 l=19.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -830 0 0 {name=l25 lab=SENSEN}
C {lab_pin.sym} 0 -770 0 1 {name=l26 lab=SN1}
C {sg13g2_pr/rppd.sym} 160 -800 0 0 {name=RSN2 w=0.5e-6 l=19.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -830 0 0 {name=l27 lab=SN1}
C {lab_pin.sym} 160 -770 0 1 {name=l28 lab=SN2}
C {sg13g2_pr/rppd.sym} 320 -800 0 0 {name=RSN3 w=0.5e-6 l=19.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -830 0 0 {name=l29 lab=SN2}
C {lab_pin.sym} 320 -770 0 1 {name=l30 lab=SN3}
C {sg13g2_pr/rppd.sym} 480 -800 0 0 {name=RSN4 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -830 0 0 {name=l31 lab=SN3}
C {lab_pin.sym} 480 -770 0 1 {name=l32 lab=SN4}
C {sg13g2_pr/rppd.sym} 640 -800 0 0 {name=RSN5 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -830 0 0 {name=l33 lab=SN4}
C {lab_pin.sym} 640 -770 0 1 {name=l34 lab=SN5}
C {sg13g2_pr/rppd.sym} 800 -800 0 0 {name=RSN6 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -830 0 0 {name=l35 lab=SN5}
C {lab_pin.sym} 800 -770 0 1 {name=l36 lab=NM}
C {sg13g2_pr/rppd.sym} 960 -800 0 0 {name=RSN7 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -830 0 0 {name=l37 lab=NM}
C {lab_pin.sym} 960 -770 0 1 {name=l38 lab=SN7}
C {sg13g2_pr/rppd.sym} 1120 -800 0 0 {name=RSN8 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -830 0 0 {name=l39 lab=SN7}
C {lab_pin.sym} 1120 -770 0 1 {name=l40 lab=SN8}
C {sg13g2_pr/rppd.sym} 1280 -800 0 0 {name=RSN9 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -830 0 0 {name=l41 lab=SN8}
C {lab_pin.sym} 1280 -770 0 1 {name=l42 lab=SN9}
C {sg13g2_pr/rppd.sym} 1440 -800 0 0 {name=RSN10 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -830 0 0 {name=l43 lab=SN9}
C {lab_pin.sym} 1440 -770 0 1 {name=l44 lab=SN10}
C {sg13g2_pr/rppd.sym} 1600 -800 0 0 {name=RSN11 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -830 0 0 {name=l45 lab=SN10}
C {lab_pin.sym} 1600 -770 0 1 {name=l46 lab=SN11}
C {sg13g2_pr/rppd.sym} 1760 -800 0 0 {name=RSN12 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 -830 0 0 {name=l47 lab=SN11}
C {lab_pin.sym} 1760 -770 0 1 {name=l48 lab=SNP}
T {divider top: the same units in the same order from VDD; its tap MID, 9 units down, holds VCM at 0.475 VDD while EN is low} 0 -680 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 -600 0 0 {name=RDT1 w=0.5e-6 l=19.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -630 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 0 -570 0 1 {name=l50 lab=DT1}
C {sg13g2_pr/rppd.sym} 160 -600 0 0 {name=RDT2 w=0.5e-6 l=19.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -630 0 0 {name=l51 lab=DT1}
C {lab_pin.sym} 160 -570 0 1 {name=l52 lab=DT2}
C {sg13g2_pr/rppd.sym} 320 -600 0 0 {name=RDT3 w=0.5e-6 l=19.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -630 0 0 {name=l53 lab=DT2}
C {lab_pin.sym} 320 -570 0 1 {name=l54 lab=DT3}
C {sg13g2_pr/rppd.sym} 480 -600 0 0 {name=RDT4 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -630 0 0 {name=l55 lab=DT3}
C {lab_pin.sym} 480 -570 0 1 {name=l56 lab=DT4}
C {sg13g2_pr/rppd.sym} 640 -600 0 0 {name=RDT5 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -630 0 0 {name=l57 lab=DT4}
C {lab_pin.sym} 640 -570 0 1 {name=l58 lab=DT5}
C {sg13g2_pr/rppd.sym} 800 -600 0 0 {name=RDT6 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -630 0 0 {name=l59 lab=DT5}
C {lab_pin.sym} 800 -570 0 1 {name=l60 lab=TM}
C {sg13g2_pr/rppd.sym} 960 -600 0 0 {name=RDT7 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -630 0 0 {name=l61 lab=TM}
C {lab_pin.sym} 960 -570 0 1 {name=l62 lab=DT7}
C {sg13g2_pr/rppd.sym} 1120 -600 0 0 {name=RDT8 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -630 0 0 {name=l63 lab=DT7}
C {lab_pin.sym} 1120 -570 0 1 {name=l64 lab=DT8}
C {sg13g2_pr/rppd.sym} 1280 -600 0 0 {name=RDT9 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -630 0 0 {name=l65 lab=DT8}
C {lab_pin.sym} 1280 -570 0 1 {name=l66 lab=MID}
C {sg13g2_pr/rppd.sym} 1440 -600 0 0 {name=RDT10 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -630 0 0 {name=l67 lab=MID}
C {lab_pin.sym} 1440 -570 0 1 {name=l68 lab=DT10}
C {sg13g2_pr/rppd.sym} 1600 -600 0 0 {name=RDT11 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -630 0 0 {name=l69 lab=DT10}
C {lab_pin.sym} 1600 -570 0 1 {name=l70 lab=DT11}
C {sg13g2_pr/rppd.sym} 1760 -600 0 0 {name=RDT12 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 -630 0 0 {name=l71 lab=DT11}
C {lab_pin.sym} 1760 -570 0 1 {name=l72 lab=SNM}
T {divider bottom: the same units from VSS; with the top, VDD/2 through Rs/2 against the outputs' average through Rs/2} 0 -480 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=RDB1 w=0.5e-6 l=19.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 0 -370 0 1 {name=l74 lab=DB1}
C {sg13g2_pr/rppd.sym} 160 -400 0 0 {name=RDB2 w=0.5e-6 l=19.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -430 0 0 {name=l75 lab=DB1}
C {lab_pin.sym} 160 -370 0 1 {name=l76 lab=DB2}
C {sg13g2_pr/rppd.sym} 320 -400 0 0 {name=RDB3 w=0.5e-6 l=19.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -430 0 0 {name=l77 lab=DB2}
C {lab_pin.sym} 320 -370 0 1 {name=l78 lab=DB3}
C {sg13g2_pr/rppd.sym} 480 -400 0 0 {name=RDB4 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -430 0 0 {name=l79 lab=DB3}
C {lab_pin.sym} 480 -370 0 1 {name=l80 lab=DB4}
C {sg13g2_pr/rppd.sym} 640 -400 0 0 {name=RDB5 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -430 0 0 {name=l81 lab=DB4}
C {lab_pin.sym} 640 -370 0 1 {name=l82 lab=DB5}
C {sg13g2_pr/rppd.sym} 800 -400 0 0 {name=RDB6 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -430 0 0 {name=l83 lab=DB5}
C {lab_pin.sym} 800 -370 0 1 {name=l84 lab=BM}
C {sg13g2_pr/rppd.sym} 960 -400 0 0 {name=RDB7 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -430 0 0 {name=l85 lab=BM}
C {lab_pin.sym} 960 -370 0 1 {name=l86 lab=DB7}
C {sg13g2_pr/rppd.sym} 1120 -400 0 0 {name=RDB8 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -430 0 0 {name=l87 lab=DB7}
C {lab_pin.sym} 1120 -370 0 1 {name=l88 lab=DB8}
C {sg13g2_pr/rppd.sym} 1280 -400 0 0 {name=RDB9 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -430 0 0 {name=l89 lab=DB8}
C {lab_pin.sym} 1280 -370 0 1 {name=l90 lab=DB9}
C {sg13g2_pr/rppd.sym} 1440 -400 0 0 {name=RDB10 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -430 0 0 {name=l91 lab=DB9}
C {lab_pin.sym} 1440 -370 0 1 {name=l92 lab=DB10}
C {sg13g2_pr/rppd.sym} 1600 -400 0 0 {name=RDB11 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -430 0 0 {name=l93 lab=DB10}
C {lab_pin.sym} 1600 -370 0 1 {name=l94 lab=DB11}
C {sg13g2_pr/rppd.sym} 1760 -400 0 0 {name=RDB12 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 -430 0 0 {name=l95 lab=DB11}
C {lab_pin.sym} 1760 -370 0 1 {name=l96 lab=SNM}
T {level shift to VSS, nine 2u units (Rs 3/4): SNP = 0.6 of the outputs' average, 0.3 VDD (0.36 V tt, 0.32 V slow, 0.40 V fast), inside the PMOS pair's range at ss 1.08 V -40 C} 0 -280 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=RLP1 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l97 lab=SNP}
C {lab_pin.sym} 0 -170 0 1 {name=l98 lab=LP1}
C {sg13g2_pr/rppd.sym} 160 -200 0 0 {name=RLP2 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -230 0 0 {name=l99 lab=LP1}
C {lab_pin.sym} 160 -170 0 1 {name=l100 lab=LP2}
C {sg13g2_pr/rppd.sym} 320 -200 0 0 {name=RLP3 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -230 0 0 {name=l101 lab=LP2}
C {lab_pin.sym} 320 -170 0 1 {name=l102 lab=LP3}
C {sg13g2_pr/rppd.sym} 480 -200 0 0 {name=RLP4 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -230 0 0 {name=l103 lab=LP3}
C {lab_pin.sym} 480 -170 0 1 {name=l104 lab=LP4}
C {sg13g2_pr/rppd.sym} 640 -200 0 0 {name=RLP5 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -230 0 0 {name=l105 lab=LP4}
C {lab_pin.sym} 640 -170 0 1 {name=l106 lab=LP5}
C {sg13g2_pr/rppd.sym} 800 -200 0 0 {name=RLP6 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -230 0 0 {name=l107 lab=LP5}
C {lab_pin.sym} 800 -170 0 1 {name=l108 lab=LP6}
C {sg13g2_pr/rppd.sym} 960 -200 0 0 {name=RLP7 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -230 0 0 {name=l109 lab=LP6}
C {lab_pin.sym} 960 -170 0 1 {name=l110 lab=LP7}
C {sg13g2_pr/rppd.sym} 1120 -200 0 0 {name=RLP8 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -230 0 0 {name=l111 lab=LP7}
C {lab_pin.sym} 1120 -170 0 1 {name=l112 lab=LP8}
C {sg13g2_pr/rppd.sym} 1280 -200 0 0 {name=RLP9 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -230 0 0 {name=l113 lab=LP8}
C {lab_pin.sym} 1280 -170 0 1 {name=l114 lab=VSS}
T {matched to the SNP level shift} 0 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RLM1 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l115 lab=SNM}
C {lab_pin.sym} 0 30 0 1 {name=l116 lab=LM1}
C {sg13g2_pr/rppd.sym} 160 0 0 0 {name=RLM2 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -30 0 0 {name=l117 lab=LM1}
C {lab_pin.sym} 160 30 0 1 {name=l118 lab=LM2}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=RLM3 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -30 0 0 {name=l119 lab=LM2}
C {lab_pin.sym} 320 30 0 1 {name=l120 lab=LM3}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=RLM4 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -30 0 0 {name=l121 lab=LM3}
C {lab_pin.sym} 480 30 0 1 {name=l122 lab=LM4}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=RLM5 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l123 lab=LM4}
C {lab_pin.sym} 640 30 0 1 {name=l124 lab=LM5}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RLM6 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l125 lab=LM5}
C {lab_pin.sym} 800 30 0 1 {name=l126 lab=LM6}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=RLM7 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l127 lab=LM6}
C {lab_pin.sym} 960 30 0 1 {name=l128 lab=LM7}
C {sg13g2_pr/rppd.sym} 1120 0 0 0 {name=RLM8 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -30 0 0 {name=l129 lab=LM7}
C {lab_pin.sym} 1120 30 0 1 {name=l130 lab=LM8}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=RLM9 w=2e-6 l=76.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l131 lab=LM8}
C {lab_pin.sym} 1280 30 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 550 0 0 {name=CPP model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 520 0 0 {name=l133 lab=PM}
C {lab_pin.sym} 0 580 0 1 {name=l134 lab=VSS}
T {pre-filter: 75 fF at each string's middle, pole near 50 MHz; with the amplifier's 2.6 pF inputs on SNP and SNM it leaves VCM ripple under 1 mV p-p} 40 585 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 320 550 0 0 {name=CPN model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 520 0 0 {name=l135 lab=NM}
C {lab_pin.sym} 320 580 0 1 {name=l136 lab=VSS}
T {matched to CPP} 360 585 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 640 550 0 0 {name=CPT model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 520 0 0 {name=l137 lab=TM}
C {lab_pin.sym} 640 580 0 1 {name=l138 lab=VSS}
T {matched, so SNM sees the same network as SNP} 680 585 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 960 550 0 0 {name=CPB model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 520 0 0 {name=l139 lab=BM}
C {lab_pin.sym} 960 580 0 1 {name=l140 lab=VSS}
T {matched} 1000 585 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1280 550 0 0 {name=CINT model=cap_cmim w=27e-6 l=27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 520 0 0 {name=l141 lab=INT}
C {lab_pin.sym} 1280 580 0 1 {name=l142 lab=ZERO}
T {integrating capacitor CINT, 1.09 pF (27 um): with the first stage's gm1 it sets tau_cm = CINT / (gm1 a VDD |K|),
about 90 ns at 2 GHz tt (see the analysis above). At 25 um the margin at tt fell to 61 deg; at 28.6 um tau at fast
passed 250 ns (cmpm bench)} 1320 585 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 550 0 0 {name=RZ w=0.5e-6 l=250e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 520 0 0 {name=l143 lab=ZERO}
C {lab_pin.sym} 1600 580 0 1 {name=l144 lab=VCM}
T {RZ, 130 kohm (rppd 0.5u x 250u): the zero 1/(CINT (RZ - 1/gm5)), at 1/(1.09 pF x 106 kohm) = 1/(116 ns),
sits on the inputs' pole (36 kohm of sense network on each 2.0 pF input, 72 ns) and below the crossover, so the
loop is near first order: margin 64 to 71 deg at 2 GHz (cmpm bench) against 42 deg with RZ at 70 kohm} 1640 585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 850 0 0 {name=MTN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 820 0 1 {name=l145 lab=VCM}
C {lab_pin.sym} -20 850 0 0 {name=l146 lab=ENB}
C {lab_pin.sym} 20 880 0 1 {name=l147 lab=MID}
C {lab_pin.sym} 20 850 0 1 {name=l148 lab=VSS}
T {EN low: VCM held at MID (0.475 VDD, near the actuator's balance at tt and slow), as VC is held at VREF} 40 885 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 850 0 0 {name=MTP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 820 0 1 {name=l149 lab=MID}
C {lab_pin.sym} 300 850 0 0 {name=l150 lab=EN}
C {lab_pin.sym} 340 880 0 1 {name=l151 lab=VCM}
C {lab_pin.sym} 340 850 0 1 {name=l152 lab=VDD}
T {PMOS half of the hold gate} 360 885 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 850 0 0 {name=MSS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 820 0 1 {name=l153 lab=SNP}
C {lab_pin.sym} 620 850 0 0 {name=l154 lab=ENB}
C {lab_pin.sym} 660 880 0 1 {name=l155 lab=SNM}
C {lab_pin.sym} 660 850 0 1 {name=l156 lab=VSS}
T {EN low: SNP tied to SNM, so the integrator starts from a balanced input} 680 885 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 850 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 820 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 940 850 0 0 {name=l158 lab=EN}
C {lab_pin.sym} 980 880 0 1 {name=l159 lab=ENB}
C {lab_pin.sym} 980 850 0 1 {name=l160 lab=VDD}
T {enable inverter} 1000 885 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 850 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 820 0 1 {name=l161 lab=ENB}
C {lab_pin.sym} 1260 850 0 0 {name=l162 lab=EN}
C {lab_pin.sym} 1300 880 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 1300 850 0 1 {name=l164 lab=VSS}
T {enable inverter} 1320 885 0 0 0.15 0.15 {}
T {Common-error loop at 50 % in (cmact bench for K, cmpm bench for the margin, cmchain for the transient; schematic).
Sense: Rs 120 kohm from each output and from VDD and VSS, Rl 90 kohm: a = Rl / (Rs/2 + Rl) = 0.6, SNP and SNM at 0.3 VDD,
36 kohm each. The outputs' average over VDD/2 gives V(SNP) - V(SNM) = a VDD c, c = (Dp + Dn)/2 - 1/2.
Integrator: VCM = -gm1 (RZ + 1/(s CINT)) (V(SNP) - V(SNM)), CINT 1.09 pF, RZ 130 kohm, gm1 = 144 / 164 / 125 uS (tt / slow / fast).
Drivers: K = dc/dVCM = -0.115 / -0.117 / -0.067 per V at 2 GHz, -0.046 / -0.039 / -0.027 per V at 0.8 GHz (cmact).
tau_cm = CINT / (gm1 a VDD |K|):  2 GHz  92 / 89 / 167 ns;  0.8 GHz  231 / 264 / 415 ns  (tt / slow / fast).
Main loop (loop bench): about 20-30 ns at 2 GHz tt and fast, 9 ns at slow, 60-80 ns at 0.8 GHz: tau_cm is at least 3 times
each. cmchain transient at 2 GHz: tau 91 ns at tt. Margin (cmpm, loop broken at the amplifier output, outer loop closed
through K VDD and one period): 64 / 69 / 70 deg at 2 GHz, 81 / 87 / 83 deg at 0.8 GHz.
Offsets (cmpm, 30 samples at tt): the loop's own error at the sense ends 0.73 mV sigma, 0.06 % of duty (3 sigma 0.18 %):
the amplifier 0.51 mV of it (0.31 mV / a), the strings the rest. The loop nulls the outputs' average, not the duty at VDD/2:
their overshoot and edge shapes leave c at +0.11 % (tt), +0.27 % (slow), about -0.1 % (fast) at 2 GHz (cmchain).
Power at tt, 2 GHz: 91 uW in all (loop supply 35, actuator 28 with the chains' 29 for its gates, strings' net -2).} -400 -1400 0 0 0.15 0.15 {}
