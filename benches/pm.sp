* pm: integrator amplifier loop gain at three VC points

* models
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

* parameters
.param vdd=1.2 vref=0.62 rdrv=150

* sources
VDD VDD 0 {vdd}
VEN EN 0 {vdd}
* bias block from IBIAS: amplifier and converter bias as in the macro
IBIAS VDD IBIAS 10u
XBIAS IBIAS IAMP IREF ICTL VDD 0 moidc_bias
RIREF VDD IREF 100k
* sense ends at the clock average through the drivers' output resistance
VSP SPD 0 {vdd/2}
RSP SPD SENSEP {rdrv}
ESN SND SPD SERVO 0 1
RSN SND SENSEN {rdrv}
* DC servo: VC's error, gain 10, limited to +-0.3 V, into the SENSEN level through a pole near 1e-13 Hz
* An unlimited servo finds a false point with SNP tens of volts high (input gate current).
VCT VCT 0 {vref}
BSERVO ERROR 0 V=0.3*tanh(10*(V(VCT)-V(VC))/0.3)
RSERVO ERROR SERVO 1e6
CSERVO SERVO 0 1e6

* DUT
XOP SNP SNM VCA IAMP EN VDD 0 moidc_opamp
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

* probes
* loop broken at the amplifier output: series voltage and shunt current injection
VINJ VCA VC dc 0 ac 0
IINJ 0 VC dc 0 ac 0

* control
.options method=gear reltol=1e-4 noopiter
.control
set num_threads=1
op
let low = 0.3
let middle = v(vref)
let high = v(vdd) - 0.25
foreach target $&low $&middle $&high
  alter vct dc = $target
  op
  write pm.raw v(vc) v(vct)
  set appendwrite
  alter vinj acmag = 1
  alter iinj acmag = 0
  ac dec 40 10 10G
  write pm.raw v(vca) v(vc) v(snp) v(snm) i(vinj)
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 40 10 10G
  write pm.raw v(vca) v(vc) v(snp) v(snm) i(vinj)
end
.endc
.end
