v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {control converter: degenerated PMOS pair of VC against a mid-supply reference, folded into the feet's mirror gates} -200 -360 0 0 0.3 0.3 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=VC}
C {opin.sym} -200 -270 0 0 {name=p2 lab=VREF}
C {opin.sym} -200 -240 0 0 {name=p3 lab=VGC}
C {opin.sym} -200 -210 0 0 {name=p4 lab=VGF}
C {iopin.sym} -200 -180 0 0 {name=p5 lab=ICTL}
C {iopin.sym} -200 -150 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 -120 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/rppd.sym} 200 -100 0 0 {name=RT w=0.5e-6 l=31.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -130 0 0 {name=l100 lab=VDD}
C {lab_pin.sym} 200 -70 0 0 {name=l101 lab=VREF}
T {divider top, 19 kohm: VREF = 0.524 VDD, the middle of the 0.3 V to VDD - 0.25 V window at every corner} 240 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 -100 0 0 {name=RB w=0.5e-6 l=34.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -130 0 0 {name=l102 lab=VREF}
C {lab_pin.sym} 600 -70 0 0 {name=l103 lab=VSS}
T {divider bottom, 21 kohm, same width as RT} 640 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -100 0 0 {name=CREF model=cap_cmim w=25.8e-6 l=25.8e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1000 -130 0 0 {name=l104 lab=VREF}
C {lab_pin.sym} 1000 -70 0 0 {name=l105 lab=VSS}
T {4 pF in four 25.8 um units (the layout generator draws up to 30 um): holds the balance point against the amplifier's turn-on step, about 30 fC through the EN-low gate: 8 mV} 1040 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1400 -100 0 0 {name=RLB w=0.5e-6 l=41.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -130 0 0 {name=l106 lab=VREF}
C {lab_pin.sym} 1400 -70 0 0 {name=l107 lab=P}
T {12.5 kohm, 4 uA: both gates 50 mV under their inputs, so the pair's sources keep 0.15 V of tail headroom at slow} 1440 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 -100 0 0 {name=RLS w=0.5e-6 l=41.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -130 0 0 {name=l108 lab=VC}
C {lab_pin.sym} 1800 -70 0 0 {name=l109 lab=GA}
T {matched to RLB: the pair balances at VC = VREF by symmetry; pole with MA's gate above 100 MHz} 1840 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MLB l=1u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l110 lab=P}
C {lab_pin.sym} 180 200 0 0 {name=l111 lab=DN}
C {lab_pin.sym} 220 230 0 0 {name=l112 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l113 lab=VSS}
T {4 uA level-shift sink} 240 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MLS l=1u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l114 lab=GA}
C {lab_pin.sym} 580 200 0 0 {name=l115 lab=DN}
C {lab_pin.sym} 620 230 0 0 {name=l116 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l117 lab=VSS}
T {matched to MLB} 640 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MLBP l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l118 lab=VDD}
C {lab_pin.sym} 980 200 0 0 {name=l119 lab=ICTL}
C {lab_pin.sym} 1020 230 0 0 {name=l120 lab=VREF}
C {lab_pin.sym} 1020 200 0 0 {name=l121 lab=VDD}
T {4 uA into VREF for RLB, so that the divider carries no level-shift current} 1040 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MLSP l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l122 lab=VDD}
C {lab_pin.sym} 1380 200 0 0 {name=l123 lab=ICTL}
C {lab_pin.sym} 1420 230 0 0 {name=l124 lab=VC}
C {lab_pin.sym} 1420 200 0 0 {name=l125 lab=VDD}
T {4 uA into VC for RLS: VC carries no DC load, and the EN-low gate no current} 1440 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MSP l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l126 lab=VDD}
C {lab_pin.sym} 1780 200 0 0 {name=l127 lab=ICTL}
C {lab_pin.sym} 1820 230 0 0 {name=l128 lab=DN}
C {lab_pin.sym} 1820 200 0 0 {name=l129 lab=VDD}
T {10 uA into the sink diode} 1840 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MSD l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l130 lab=DN}
C {lab_pin.sym} 180 500 0 0 {name=l131 lab=DN}
C {lab_pin.sym} 220 530 0 0 {name=l132 lab=VSS}
C {lab_pin.sym} 220 500 0 0 {name=l133 lab=VSS}
T {sink diode} 240 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MPD l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l134 lab=VDD}
C {lab_pin.sym} 580 500 0 0 {name=l135 lab=ICTL}
C {lab_pin.sym} 620 530 0 0 {name=l136 lab=ICTL}
C {lab_pin.sym} 620 500 0 0 {name=l137 lab=VDD}
T {diode for the 10 uA that the bias sinks; W/L 20 as the tails} 640 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=MTA l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l138 lab=VDD}
C {lab_pin.sym} 980 500 0 0 {name=l139 lab=ICTL}
C {lab_pin.sym} 1020 530 0 0 {name=l140 lab=SA}
C {lab_pin.sym} 1020 500 0 0 {name=l141 lab=VDD}
T {tail 10 uA, saturated down to about 0.1 V across it} 1040 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 500 0 0 {name=MTB l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 470 0 0 {name=l142 lab=VDD}
C {lab_pin.sym} 1380 500 0 0 {name=l143 lab=ICTL}
C {lab_pin.sym} 1420 530 0 0 {name=l144 lab=SB}
C {lab_pin.sym} 1420 500 0 0 {name=l145 lab=VDD}
T {tail, matched to MTA} 1440 550 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 500 0 0 {name=RD w=0.5e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 470 0 0 {name=l146 lab=SA}
C {lab_pin.sym} 1800 530 0 0 {name=l147 lab=SB}
T {degeneration, 24 kohm: x about 2.2 per volt round VREF, near-linear to +-0.2 V, -0.5 at VC = 0.3 V at slow} 1840 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MA l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l148 lab=SA}
C {lab_pin.sym} 180 800 0 0 {name=l149 lab=GA}
C {lab_pin.sym} 220 830 0 0 {name=l150 lab=DA}
C {lab_pin.sym} 220 800 0 0 {name=l151 lab=VDD}
T {pair, weak inversion for a low VGS} 240 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MB l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l152 lab=SB}
C {lab_pin.sym} 580 800 0 0 {name=l153 lab=P}
C {lab_pin.sym} 620 830 0 0 {name=l154 lab=DB}
C {lab_pin.sym} 620 800 0 0 {name=l155 lab=VDD}
T {pair, matched to MA} 640 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MNA l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l156 lab=DA}
C {lab_pin.sym} 980 800 0 0 {name=l157 lab=DA}
C {lab_pin.sym} 1020 830 0 0 {name=l158 lab=VSS}
C {lab_pin.sym} 1020 800 0 0 {name=l159 lab=VSS}
T {fold: low-density diode keeps the pair drains near 0.35 V} 1040 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MNB l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l160 lab=DB}
C {lab_pin.sym} 1380 800 0 0 {name=l161 lab=DB}
C {lab_pin.sym} 1420 830 0 0 {name=l162 lab=VSS}
C {lab_pin.sym} 1420 800 0 0 {name=l163 lab=VSS}
T {matched to MNA} 1440 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MNA2 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l164 lab=PA}
C {lab_pin.sym} 1780 800 0 0 {name=l165 lab=DA}
C {lab_pin.sym} 1820 830 0 0 {name=l166 lab=VSS}
C {lab_pin.sym} 1820 800 0 0 {name=l167 lab=VSS}
T {x2, 20 uA at balance} 1840 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=MNB2 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 0 {name=l168 lab=PB}
C {lab_pin.sym} 180 1100 0 0 {name=l169 lab=DB}
C {lab_pin.sym} 220 1130 0 0 {name=l170 lab=VSS}
C {lab_pin.sym} 220 1100 0 0 {name=l171 lab=VSS}
T {x2} 240 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1100 0 0 {name=MPA l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 0 {name=l172 lab=VDD}
C {lab_pin.sym} 580 1100 0 0 {name=l173 lab=PA}
C {lab_pin.sym} 620 1130 0 0 {name=l174 lab=PA}
C {lab_pin.sym} 620 1100 0 0 {name=l175 lab=VDD}
T {PMOS diode of the fold} 640 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1100 0 0 {name=MPB l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 0 {name=l176 lab=VDD}
C {lab_pin.sym} 980 1100 0 0 {name=l177 lab=PB}
C {lab_pin.sym} 1020 1130 0 0 {name=l178 lab=PB}
C {lab_pin.sym} 1020 1100 0 0 {name=l179 lab=VDD}
T {matched to MPA} 1040 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1100 0 0 {name=MPA2 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 0 {name=l180 lab=VDD}
C {lab_pin.sym} 1380 1100 0 0 {name=l181 lab=PA}
C {lab_pin.sym} 1420 1130 0 0 {name=l182 lab=VGF}
C {lab_pin.sym} 1420 1100 0 0 {name=l183 lab=VDD}
T {x2: about 45 uA into the foot diode, whose gm (about 0.3 mS) holds VGF against the feet's kick-back} 1440 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1100 0 0 {name=MPB2 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 0 {name=l184 lab=VDD}
C {lab_pin.sym} 1780 1100 0 0 {name=l185 lab=PB}
C {lab_pin.sym} 1820 1130 0 0 {name=l186 lab=VGC}
C {lab_pin.sym} 1820 1100 0 0 {name=l187 lab=VDD}
T {x2 into VGC} 1840 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=MFA l=0.5u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=l188 lab=VGF}
C {lab_pin.sym} 180 1400 0 0 {name=l189 lab=VGF}
C {lab_pin.sym} 220 1430 0 0 {name=l190 lab=VSS}
C {lab_pin.sym} 220 1400 0 0 {name=l191 lab=VSS}
T {foot diode: one sixth of a 5u/0.5u foot, about 280 uA in each foot at balance} 240 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=MFB l=0.5u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l192 lab=VGC}
C {lab_pin.sym} 580 1400 0 0 {name=l193 lab=VGC}
C {lab_pin.sym} 620 1430 0 0 {name=l194 lab=VSS}
C {lab_pin.sym} 620 1400 0 0 {name=l195 lab=VSS}
T {matched to MFA} 640 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1400 0 0 {name=CDA model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1370 0 0 {name=l196 lab=VGF}
C {lab_pin.sym} 1000 1430 0 0 {name=l197 lab=VSS}
T {0.15 pF: takes part of the feet's kick-back; a larger one (0.34 pF) added 1.1 ns to the converter's lag} 1040 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1400 0 0 {name=CDB model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1370 0 0 {name=l198 lab=VGC}
C {lab_pin.sym} 1400 1430 0 0 {name=l199 lab=VSS}
T {matched to CDA} 1440 1450 0 0 0.15 0.15 {}
T {The pair steers its 20 uA by x = (I(MB) - I(MA)) / (I(MA) + I(MB)); the fold copies I(MB) into VGC (controlled feet,
I0 (1 + x)) and I(MA) into VGF (the other feet, I0 (1 - x)). Both gates sit 50 mV under their inputs (RLS, RLB), so
at balance the pair's sources are VDD - 0.15 V at slow and the off side's tail stays saturated to about 0.2 V past
VREF; x is 2.2 per volt round VREF at tt (2.4 below and 3.9 above at slow) and the pair balances at VC = VREF by
symmetry at every corner, with no DC current drawn from VC or from the divider (MLSP, MLBP).} -200 -560 0 0 0.15 0.15 {}
