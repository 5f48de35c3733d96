cmpm: common-error loop gain, broken at the amplifier output, the outer loop closed through a linear driver stand-in

* models
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

* parameters
* The drivers' common gain K = dc/dVCM (c as a fraction; higher VCM, shorter high time) and their balance point
* vcmt, from the cmact bench, 50 % in (schematic), chosen by the corner's supply and the frequency:
*   2 GHz:   tt (1.2 V) K = -0.1147 /V at 0.6069 V, slow (1.08 V) -0.1168 /V at 0.5982 V, fast (1.32 V) -0.0666 /V at 0.6629 V
*   0.8 GHz: tt -0.0459 /V at 0.6058 V, slow -0.0393 /V at 0.5726 V, fast -0.0267 /V at 0.6620 V
.param vdd=1.2 fin=2e9 rdrv=150
.param kcm={fin < 1.4e9 ? (vdd < 1.14 ? 0.0393 : vdd > 1.26 ? 0.0267 : 0.0459) : (vdd < 1.14 ? 0.1168 : vdd > 1.26 ? 0.0666 : 0.1147)}
.param vcmt={fin < 1.4e9 ? (vdd < 1.14 ? 0.5726 : vdd > 1.26 ? 0.6620 : 0.6058) : (vdd < 1.14 ? 0.5982 : vdd > 1.26 ? 0.6629 : 0.6069)}

* sources
VDD VDD 0 {vdd}
VEN EN 0 {vdd}
* bias block from IBIAS: the amplifier's leg mirrors its NMOS diode; the block's other outputs into resistors
IBIAS VDD IBIAS 10u
XBIAS IBIAS IAMP IREF ICTL VDD 0 moidc_bias
RIAMP VDD IAMP 100k
RIREF VDD IREF 100k
RICTL VDD ICTL 100k
* Driver stand-in: c = -kcm (VCM - vcmt), so the outputs' average VDD/2 + VDD c falls by kcm VDD per volt of VCM,
* one period late (a lossless line into its own impedance), and drives both sense ends through the drivers' output
* resistance. DIST adds the paths' own common error (as a level at the sense ends) in the error-rejection run.
VCT VCT 0 {vcmt}
EBUF VCB 0 VC 0 1
TDEL VCB 0 VCD 0 Z0=1k TD={1/fin}
RDEL VCD 0 1k
BDRV DRV 0 V={vdd/2 - kcm*vdd*(V(VCD) - vcmt)} + V(SERVO) + V(DIST)
VDIST DIST 0 dc 0 ac 0
RSP DRV SENSEP {rdrv}
RSN DRV SENSEN {rdrv}
* DC servo: VCM's error, gain 10, limited to +-0.3 V, into the stand-in's level through a pole near 1e-13 Hz. The
* operating point then sits at vcmt whatever the offsets, and the servo's level is the loop's offset at the outputs.
BSERVO ERROR 0 V=0.3*tanh(10*(V(VCT)-V(VC))/0.3)
RSERVO ERROR SERVO 1e6
CSERVO SERVO 0 1e6

* DUT
* the amplifier and its net with the integrating capacitor, as in spice/moidc_cmloop.spice; the loop is broken between
* them (VCA, with CINT and RZ) and the load (VC: the actuator's gates and VCM's wire)
XAMP SNP SNM IBIAS EN VCA INT VDD 0 moidc_cmamp
XNET SENSEP SENSEN EN SNP SNM VCA INT VDD 0 moidc_cmnet
CWVCM VC 0 20f
CWSNP SNP 0 5f
CWSNM SNM 0 5f
* the actuator's gates, its stacks' other terminals at the middle of their swing
VMID XMID 0 {vdd/2}
XACT XMID XMID VC XMID XMID VDD 0 moidc_cmact

* probes
* loop broken at the amplifier output: series voltage and shunt current injection
VINJ VCA VC dc 0 ac 0
IINJ 0 VC dc 0 ac 0

* control
.options method=gear reltol=1e-4 noopiter
.control
set num_threads=1
op
* offsets: the amplifier's input, and the whole loop's at the sense ends (the servo's level)
let vos_amp = 1e3*(v(snp) - v(snm))
let vos_avg = 1e3*(v(drv) - v(vdd)/2)
let vos_duty = 100*(v(drv) - v(vdd)/2)/v(vdd)
echo "vos_amp_mv = $&vos_amp"
echo "vos_avg_mv = $&vos_avg"
echo "vos_duty_pct = $&vos_duty"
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
* error rejection: the paths' own common error in, the sense ends' error out
unset appendwrite
alter iinj acmag = 0
alter vdist acmag = 1
ac dec 40 1k 1G
write cmtau.raw v(drv) v(vc)
.endc
.end
