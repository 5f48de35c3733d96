MOIDC actuator bench: both chains and drivers open loop, VC at the balance point VREF, the common-error actuator on VCM forced

* models
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

* parameters
.param vdd=1.2 fin=2e9 din=0.5 vcm=0.6 tr=30p ncyc=16
.param per={1/fin} tstop={ncyc/fin}

* sources
* separate supplies at one voltage split the power between blocks; VDDX feeds the actuator's pull-up stacks
VDD vdd 0 {vdd}
VDDC vddc 0 {vdd}
VDDD vddd 0 {vdd}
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
VVCM vcm 0 {vcm}

* DUT
* the chain bench's DUT (benches/chain.sp) with the actuator on the drivers' inputs and first nodes
.include spice/moidc_pwchain.spice
XBIAS ibias iamp iref ictl vdd 0 moidc_bias
XCTL vc vref vgc vgf ictl vdd 0 moidc_vtoi
XP ckp_in ckp_sh vgc vgf vgc vgf vddc 0 moidc_pwchain
XN ckn_in ckn_sh vgf vgc vgf vgc vddc 0 moidc_pwchain
XDP ckp_sh ckp_out dxn dxp vddd 0 moidc_drv
XDN ckn_sh ckn_out dxp dxn vddd 0 moidc_drv
XACT ckp_sh ckn_sh vcm dxp dxn vddx 0 moidc_cmact
* estimate: wire load as in the core, and VCM's line to both actuators
CWVGC vgc 0 15f
CWVGF vgf 0 15f
CWVCM vcm 0 20f

* probes
* serializer clock buffer 40 fF, sense network end about 30 fF
CLP ckp_out 0 40f
CLN ckn_out 0 40f
CSP ckp_out 0 30f
CSN ckn_out 0 30f

* control
.options method=gear reltol=1e-4
* largest step 1/200 of a period, as the chain bench
.tran 1p {tstop} 0 {per/200}
.control
set num_threads=1
run
write cmact.raw v(ckp_out) v(ckn_out) v(vref) v(vdd) i(vdd) i(vddc) i(vddd) i(vddx)
.endc
.end
