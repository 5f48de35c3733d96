MOIDC start-up: supply, bias and clock from zero, no initial condition, EN low for a stated time

* models
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

* parameters
.param vdd=1.2 fin=2e9 din=0.40 code=0
* the supply and the bias current ramp from zero over tramp; the clock toggles from t = 0 at the supply's level;
* EN stays low for ten after the clock starts (the datasheet's start-up time), and the judged window is the loop
* bench's own (192 ns after EN at 2 GHz, 200 cycles)
.param tramp=10n ten=300n tedge=30p ibias=10u cload=40f
.param tjudge={fin < 1.4e9 ? 330n : 192n}
.param per={1/fin} tstop={ten + tjudge + 205/fin} tmax={fin < 1.4e9 ? per/200 : per/100}
.param mag={abs(code)}
.param b3={floor(mag/8)} b2={floor(mag/4) - 2*floor(mag/8)}
.param b1={floor(mag/2) - 2*floor(mag/4)} b0={mag - 2*floor(mag/2)}

* sources
VDD_SRC vdd 0 pwl(0 0 {tramp} {vdd})
IBIAS vdd ibias pwl(0 0 {tramp} {ibias})
* the clock's buffer sits on the same supply: a unit pulse train scaled by the supply as it ramps
VCKPU ckp_u 0 pulse(0 1 {per/4} {tedge} {tedge} {din*per - tedge} {per})
VCKNU ckn_u 0 pulse(1 0 {per/4} {tedge} {tedge} {din*per - tedge} {per})
BCKP ckp_src 0 v=v(vdd)*v(ckp_u)
BCKN ckn_src 0 v=v(vdd)*v(ckn_u)
RCKP ckp_src ckp_in 50
RCKN ckn_src ckn_in 50
VEN en 0 pwl(0 0 {ten} 0 {ten + tedge} {vdd})
* trim inputs from the supply, as from the trim register's outputs
BT4 t4 0 v={code < 0 ? 1 : 0}*v(vdd)
BT3 t3 0 v={b3}*v(vdd)
BT2 t2 0 v={b2}*v(vdd)
BT1 t1 0 v={b1}*v(vdd)
BT0 t0 0 v={b0}*v(vdd)

* DUT
* the same levels and leaves as the loop bench, whose cells the run's cells replace
.include spice/moidc_pwchain.spice
.include spice/moidc_integ.spice
.include spice/moidc_core.spice
.include spice/moidc.spice
.include build/netlists/moidc_bias.spice
.include build/netlists/moidc_drv.spice
.include build/netlists/moidc_dac.spice
XDUT ckp_in ckn_in ckp_out ckn_out en t4 t3 t2 t1 t0 ibias vdd 0 moidc
CLP ckp_out 0 {cload}
CLN ckn_out 0 {cload}

* probes
* no .ic: the operating point at t = 0 has every node at zero
.save v(ckp_out) v(ckn_out) v(en) v(xdut.vc) v(xdut.vref) i(vdd_src)
* as the loop bench
.options method=gear reltol=1e-3 klu
.tran 1p {tstop} 0 {tmax}

* control
.control
set num_threads=1
run
write loop.raw v(ckp_out) v(ckn_out) v(en) v(xdut.vc) v(xdut.vref) i(vdd_src)
.endc

.end
