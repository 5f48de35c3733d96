MOIDC chain bench: both pulse-width chains and drivers open loop, VC forced

* models
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

* parameters
.param vdd=1.2 fin=2e9 din=0.5 vc=0.6 tr=30p ncyc=12 steps=200
.param per={1/fin} tstop={ncyc/fin}

* sources
* separate supplies at one voltage split the power between blocks
VDD vdd 0 {vdd}
VDDC vddc 0 {vdd}
VDDD vddd 0 {vdd}
IB vdd ibias 10u
* amplifier and DAC PMOS diodes stood in by their gate voltages
VIAMP iamp 0 {vdd-0.55}
VIREF iref 0 {vdd-0.5}
* both inputs start low, so that the feet of VGC and VGF hold the same gate charge when the clock starts;
* from CKP's first fall on the two are complementary
VPI pin 0 pulse(0 {vdd} 0 {tr} {tr} {din*per-tr} {per})
VNI nin 0 pulse(0 {vdd} {din*per} {tr} {tr} {(1-din)*per-tr} {per})
RPI pin ckp_in 50
RNI nin ckn_in 50
VVC vc 0 {vc}

* DUT
.include spice/moidc_pwchain.spice
XBIAS ibias iamp iref ictl vdd 0 moidc_bias
XCTL vc vref vgc vgf ictl vdd 0 moidc_vtoi
XP ckp_in ckp_sh vgc vgf vgc vgf vddc 0 moidc_pwchain
XN ckn_in ckn_sh vgf vgc vgf vgc vddc 0 moidc_pwchain
XDP ckp_sh ckp_out dxn dxp vddd 0 moidc_drv
XDN ckn_sh ckn_out dxp dxn vddd 0 moidc_drv
* estimate: wire load as in the core
CWVGC vgc 0 50f
CWVGF vgf 0 45f

* probes
* serializer clock buffer 40 fF, sense network end about 30 fF
CLP ckp_out 0 40f
CLN ckn_out 0 40f
CSP ckp_out 0 30f
CSN ckn_out 0 30f

* control
.options method=gear reltol=1e-4
* largest step 1/200 of a period: against 1 ps it moved no common error by more than 0.008 points and no lock
* point's gain by more than 0.3 %, at 2.5 times the speed (chain bench at tt); the staircases take 1/100, which gave
* the same windows at 1.5 times the speed
.tran 1p {tstop} 0 {per/steps}
.control
set num_threads=1
run
write chain.raw v(ckp_out) v(ckn_out) v(ckp_sh) v(ckn_sh) v(vref) v(vdd) i(vdd) i(vddc) i(vddd)
.endc
.end
