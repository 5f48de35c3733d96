MOIDC power per block: the loop bench with one supply source for each block

* models
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

* parameters
* the loop bench's conditions and record, its judged window included (benches/loop.sp)
.param vdd=1.2 fin=2e9 din=0.40 code=0
.param ten=20n tedge=30p ibias=10u cload=40f
.param tjudge={fin < 1.4e9 ? 330n : 192n}
.param per={1/fin} tstop={ten + tjudge + 205/fin} tmax={fin < 1.4e9 ? per/200 : per/100}

* sources
* one source per block, all at VDD: chains, converter and bias (with IBIAS), integrator, drivers, DAC
VCH vddch 0 {vdd}
VCV vddcv 0 {vdd}
VIN vddin 0 {vdd}
VDR vdddr 0 {vdd}
VDA vddda 0 {vdd}
IBIAS vddcv ibias {ibias}
VCKP ckp_src 0 pulse(0 {vdd} {per/4} {tedge} {tedge} {din*per - tedge} {per})
VCKN ckn_src 0 pulse({vdd} 0 {per/4} {tedge} {tedge} {din*per - tedge} {per})
RCKP ckp_src ckp_in 50
RCKN ckn_src ckn_in 50
VEN en 0 pwl(0 0 {ten} 0 {ten + tedge} {vdd})
* code 0: every trim bit low
VT4 t4 0 0
VT3 t3 0 0
VT2 t2 0 0
VT1 t1 0 0
VT0 t0 0 0

* DUT
* the macro's own level (spice/moidc.spice) and the core's (spice/moidc_core.spice) written out with their
* instance names, wire-load estimates as there, each block on its own supply
.include spice/moidc_pwchain.spice
.include spice/moidc_integ.spice
.include build/netlists/moidc_bias.spice
.include build/netlists/moidc_drv.spice
.include build/netlists/moidc_dac.spice
XBIAS ibias iamp iref ictl vddcv 0 moidc_bias
XCTL vc vref vgc vgf ictl vddcv 0 moidc_vtoi
XCHP ckp_in ckp_s vgc vgf vgc vgf vddch 0 moidc_pwchain
XCHN ckn_in ckn_s vgf vgc vgf vgc vddch 0 moidc_pwchain
XINT ckp_out ckn_out snm snp vc iamp en vref vddin 0 moidc_integ
XDRVP ckp_s ckp_out dxn dxp vdddr 0 moidc_drv
XDRVN ckn_s ckn_out dxp dxn vdddr 0 moidc_drv
XDAC t4 t3 t2 t1 t0 iref snm snp vddda 0 moidc_dac
* estimate: wire loads of spice/moidc_core.spice and spice/moidc.spice
CWVGC vgc 0 50f
CWVGF vgf 0 45f
CWVC vc 0 5f
CWOP ckp_out 0 10f
CWON ckn_out 0 10f
CWSNM snm 0 5f
CWSNP snp 0 5f
CWIAMP iamp 0 10f
CWIREF iref 0 10f
CWICTL ictl 0 10f
CLP ckp_out 0 {cload}
CLN ckn_out 0 {cload}

* probes
.ic v(snm)={vdd/6} v(snp)={vdd/6}

* control
.options method=gear reltol=1e-3 klu
.tran 1p {tstop} 0 {tmax}
.control
set num_threads=1
run
write power.raw v(ckp_out) v(ckn_out) v(en) v(vc) v(vref) i(vch) i(vcv) i(vin) i(vdr) i(vda)
.endc

.end
