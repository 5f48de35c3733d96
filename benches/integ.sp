MOIDC integ: difference integrator, its sense string and its amplifier open loop, AC at the VC = VREF point

* models
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

* parameters
.param vdd=1.2 rdrv=150 vhold=0.2

* sources
VDD VDD 0 {vdd}
VEN EN 0 {vdd}
* bias block from IBIAS: amplifier and converter bias as in the macro
IBIAS VDD IBIAS 10u
XBIAS IBIAS IAMP IREF ICTL VDD 0 moidc_bias
RIREF VDD IREF 100k
* sense ends at the clock average through the drivers' output resistance, driven differentially in AC
VSP SPD 0 dc {vdd/2} ac 0.5
VSN SPN 0 dc {vdd/2} ac 0.5 180
RSP SPD SENSEP {rdrv}
ESN SND SPN SERVO 0 1
RSN SND SENSEN {rdrv}
* DC servo of the pm bench: VC's error, gain 10, limited to +-0.3 V, into the SENSEN level through a pole near
* 1e-13 Hz, so that the operating point holds VC at VREF and the AC run sees the loop open to the servo
VCT VCT 0 {vdd/2}
BSERVO ERROR 0 V=0.3*tanh(10*(V(VCT)-V(VC))/0.3)
RSERVO ERROR SERVO 1e6
CSERVO SERVO 0 1e6
* a second bias block for the amplifier alone
IBIASA VDD IBIASA 10u
XBIASA IBIASA IAMPA IREFA ICTLA VDD 0 moidc_bias
RIREFA VDD IREFA 100k
* the amplifier's inputs at the integrator's input level, driven differentially in AC; a servo as above, gain 1
* and limited to +-20 mV, sets the input offset that holds its output at its converter's VREF
VINM INM 0 dc {vhold} ac 0.5 180
VINPA INPA 0 dc {vhold} ac 0.5
EINP INP INPA SERVOA 0 1
BSERVOA ERRORA 0 V=0.02*tanh((V(VREFA)-V(VCA))/0.02)
RSERVOA ERRORA SERVOA 1e6
CSERVOA SERVOA 0 1e6

* DUT
* the integrator as in the macro
XOP SNP SNM VC IAMP EN VDD 0 moidc_opamp
XRC SENSEP SENSEN SNM SNP VC EN VREF END VDD 0 moidc_rcnet
* wire loads as in moidc_integ and moidc_core
CWVC VC 0 480f
CWSNM SNM 0 35f
CWSNP SNP 0 25f
CWSN SNM SNP 70f
* the control converter is the amplifier's load; its reference is the middle point
XCTL VC VREF VGC VGF ICTL VDD 0 moidc_vtoi
CWVGC VGC 0 50f
CWVGF VGF 0 45f

* a second sense network, its summing nodes and VC held at the integrator's operating point: the current into
* each held node is the string's own transfer, 1/Rs at low frequency falling through the pre-filter pole, free of
* the amplifier
VSP2 SENSEP2 0 dc {vdd/2} ac 0.5
VSN2 SENSEN2 0 dc {vdd/2} ac 0.5 180
XRC2 SENSEP2 SENSEN2 SNM2 SNP2 VC2 EN VREF END2 VDD 0 moidc_rcnet
VHM SNM2 0 {vhold}
VHP SNP2 0 {vhold}
VHC VC2 0 {vdd/2}

* a third sense network, its summing nodes, sense ends and reference held at the integrator's operating point and
* its VC driven alone in AC: the current into the held SN- is VC's through the Cf branch only, so that
* V(VCZ) / I(VZCF) = Z_f = Rz + 1/(s Cf) of the feedback branch
VSPZ SENSEPZ 0 {vdd/2}
VSNZ SENSENZ 0 {vdd/2}
XRCZ SENSEPZ SENSENZ SNMZ SNPZ VCZ EN VREFZ ENDZ VDD 0 moidc_rcnet
VZCF SNMZ 0 {vhold}
VZCG SNPZ 0 {vhold}
VZVC VCZ 0 dc {vdd/2} ac 1
VZREF VREFZ 0 {vdd/2}

* the amplifier open loop with its real load: a converter, the wire loads, and a sense network whose summing
* nodes are held, so that Cf loads VC as in the macro but feeds nothing back to the inputs
XOPA INP INM VCA IAMPA EN VDD 0 moidc_opamp
XRCA SENSEPA SENSENA SNMA SNPA VCA EN VREFA ENDA VDD 0 moidc_rcnet
VSPA SENSEPA 0 {vdd/2}
VSNA SENSENA 0 {vdd/2}
VHMA SNMA 0 {vhold}
VHPA SNPA 0 {vhold}
CWVCA VCA 0 480f
XCTLA VCA VREFA VGCA VGFA ICTLA VDD 0 moidc_vtoi
CWVGCA VGCA 0 50f
CWVGFA VGFA 0 45f

* probes
* Rs Cf: v(vc) / (v(sensen) - v(sensep)); Rs and the pre-filter pole: i(vhm) / v(sensep2); the amplifier's gain:
* v(vca) / (v(inp) - v(inm)), an open-loop run added here at a copy of the pm bench's DC point; the feedback branch
* Z_f = Rz + 1/(s Cf): v(vcz) / i(vzcf), i(vzcf) the Cf branch's current from VC into the held SN-. The pm bench's
* injection ratio at the amplifier output is not used: below about 1 kHz it is set by the output's own DC path
* and not by the inputs, and above 10 MHz by Cf carrying the inputs to VC.

* control
.options method=gear reltol=1e-4 noopiter
.control
set num_threads=1
op
* servo VC onto VREF, then hold the other networks' nodes where the integrator's sit
let middle = v(vref)
alter vct dc = $&middle
op
let held = v(snm)
alter vhm dc = $&held
alter vzcf dc = $&held
alter vhma dc = $&held
alter vinm dc = $&held
alter vinpa dc = $&held
let held = v(snp)
alter vhp dc = $&held
alter vzcg dc = $&held
alter vhpa dc = $&held
let held = v(vc)
alter vhc dc = $&held
alter vzvc dc = $&held
let held = v(vref)
alter vzref dc = $&held
op
write integ.raw v(vc) v(vct) v(vref) v(snm) v(snp) v(sensep) v(sensen) v(vca) v(vrefa) v(inp) v(inm)
set appendwrite
* differential drive of the sense ends and of the amplifier's inputs; VCZ driven alone
ac dec 20 1 10G
write integ.raw v(vc) v(sensep) v(sensen) v(sensep2) i(vhm) v(vca) v(inp) v(inm) v(vcz) i(vzcf)
.endc
.end
