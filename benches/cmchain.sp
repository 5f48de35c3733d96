MOIDC common-error loop closed on the open chains: VC at VREF, 50 % in, EN rising after 20 ns

* models
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

* parameters
* ten: EN's rise; tsim: record after it. While EN is low the hold gate keeps VCM at MID and the integrator is parked.
.param vdd=1.2 fin=2e9 din=0.5 tr=30p ten=20n tsim=300n
.param steps=200
.param per={1/fin} tstop={ten + tsim}

* sources
* separate supplies at one voltage split the power between blocks: VDDM the loop (amplifier, bias leg, divider),
* VDDX the actuator's pull-up stacks; the sense strings draw from the drivers (VDDD)
VDD vdd 0 {vdd}
VDDC vddc 0 {vdd}
VDDD vddd 0 {vdd}
VDDM vddm 0 {vdd}
VDDX vddx 0 {vdd}
IB vdd ibias 10u
* amplifier and DAC PMOS diodes stood in by their gate voltages
VIAMP iamp 0 {vdd-0.55}
VIREF iref 0 {vdd-0.5}
* both inputs start low, so that the feet of VGC and VGF hold the same gate charge when the clock starts
VPI pin 0 pulse(0 {vdd} 0 {tr} {tr} {din*per-tr} {per})
VNI nin 0 pulse(0 {vdd} {din*per} {tr} {tr} {(1-din)*per-tr} {per})
RPI pin ckp_in 50
RNI nin ckn_in 50
* VC held at the chains' balance point, the converter's own reference
EVC vc 0 vref 0 1
VEN en 0 pwl(0 0 {ten} 0 {ten + tr} {vdd})

* DUT
* the chain bench's DUT (benches/chain.sp), the actuator on the drivers' inputs and first nodes, the loop on the outputs
.include spice/moidc_pwchain.spice
.include spice/moidc_cmloop.spice
XBIAS ibias iamp iref ictl vdd 0 moidc_bias
XCTL vc vref vgc vgf ictl vdd 0 moidc_vtoi
XP ckp_in ckp_sh vgc vgf vgc vgf vddc 0 moidc_pwchain
XN ckn_in ckn_sh vgf vgc vgf vgc vddc 0 moidc_pwchain
XDP ckp_sh ckp_out dxn dxp vddd 0 moidc_drv
XDN ckn_sh ckn_out dxp dxn vddd 0 moidc_drv
XACT ckp_sh ckn_sh vcm dxp dxn vddx 0 moidc_cmact
XLOOP ckp_out ckn_out vcm ibias en vddm 0 moidc_cmloop
* estimate: wire load as in the core
CWVGC vgc 0 15f
CWVGF vgf 0 15f

* probes
* serializer clock buffer 40 fF, the main sense network's end about 30 fF
CLP ckp_out 0 40f
CLN ckn_out 0 40f
CSP ckp_out 0 30f
CSN ckn_out 0 30f
* The sense network as after a long run of the clock: SNP and SNM at 0.3 VDD, the sense strings' middles (their
* pre-filter caps) at 0.4 VDD. Without them the operating point, taken with both outputs low, leaves the strings low,
* and their 2 pF inputs take about 100 ns to recover, which the loop follows (a 0.2-point bump after EN)
.ic v(xloop.snp)={0.3*vdd} v(xloop.snm)={0.3*vdd} v(xloop.xnet.pm)={0.4*vdd} v(xloop.xnet.nm)={0.4*vdd}

* control
* KLU as the loop bench; largest step 1/200 of a period, as the chain bench (steps=400 halves it)
.options method=gear reltol=1e-4 klu
.tran 1p {tstop} 0 {per/steps}
.control
set num_threads=1
run
write cmchain.raw v(ckp_out) v(ckn_out) v(vcm) v(en) v(vref) v(xloop.snp) v(xloop.snm) i(vdd) i(vddc) i(vddd) i(vddm) i(vddx)
.endc
.end
