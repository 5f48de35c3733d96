MOIDC loop: lock and locked duty of both outputs

* models
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

* parameters
.param vdd=1.2 fin=2e9 din=0.40 code=0
.param ten=20n tedge=30p ibias=10u cload=40f
* the judged window starts 6 tau after EN for the slowest tau seen at each frequency (about 100 ns at 0.8 GHz,
* 32 ns at 2 GHz, loop bench at tt, slow and fast)
.param tjudge={fin < 1.4e9 ? 600n : 192n}
.param per={1/fin} tstop={ten + tjudge + 205/fin} tmax={per/200}
.param mag={abs(code)}
.param b3={floor(mag/8)} b2={floor(mag/4) - 2*floor(mag/8)}
.param b1={floor(mag/2) - 2*floor(mag/4)} b0={mag - 2*floor(mag/2)}

* sources
VDD_SRC vdd 0 {vdd}
IBIAS vdd ibias {ibias}
VCKP ckp_src 0 pulse(0 {vdd} {per/4} {tedge} {tedge} {din*per - tedge} {per})
VCKN ckn_src 0 pulse({vdd} 0 {per/4} {tedge} {tedge} {din*per - tedge} {per})
RCKP ckp_src ckp_in 50
RCKN ckn_src ckn_in 50
VEN en 0 pwl(0 0 {ten} 0 {ten + tedge} {vdd})
VT4 t4 0 {code < 0 ? vdd : 0}
VT3 t3 0 {b3*vdd}
VT2 t2 0 {b2*vdd}
VT1 t1 0 {b1*vdd}
VT0 t0 0 {b0*vdd}

* DUT
.include spice/moidc_pwchain.spice
.include spice/moidc_integ.spice
.include spice/moidc_core.spice
.include spice/moidc.spice
XDUT ckp_in ckn_in ckp_out ckn_out en t4 t3 t2 t1 t0 ibias vdd 0 moidc
CLP ckp_out 0 {cload}
CLN ckn_out 0 {cload}

* probes
* sense network as after a long run of the clock with EN low, SN- and SN+ tied: Cp, Cf and Cg hold their precharge
.ic v(xdut.snm)={vdd/6} v(xdut.snp)={vdd/6}
+ v(xdut.xcore.xint.xnet.pmid)={(din*vdd + vdd/6)/2} v(xdut.xcore.xint.xnet.nmid)={((1-din)*vdd + vdd/6)/2}
.save v(ckp_out) v(ckn_out) v(en) v(xdut.vc) v(xdut.vref) i(vdd_src)
.options method=gear reltol=1e-4
.tran 1p {tstop} 0 {tmax}

* control
.control
set num_threads=1
run
write loop.raw v(ckp_out) v(ckn_out) v(en) v(xdut.vc) v(xdut.vref) i(vdd_src)
.endc

.end
