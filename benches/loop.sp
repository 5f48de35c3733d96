MOIDC loop: lock and locked duty of both outputs

* models
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

* parameters
.param vdd=1.2 fin=2e9 din=0.40 code=0
.param ten=20n tedge=30p ibias=10u cload=40f
* the judged window starts about 6 tau after EN for the slowest tau seen at each frequency: 51.5 ns at 0.8 GHz
* (tt, 60 % in, which also locks last, at 205 ns) and 24 ns at 2 GHz (loop bench at tt, slow and fast, schematic,
* CI run of 6da47f8).
* Cutting the 0.8 GHz wait from 432 to 330 ns moved no duty by more than 0.011 points and no lock time (tt, 60 % in).
* A case with a slower tau sets its own tjudge
.param tjudge={fin < 1.4e9 ? 330n : 192n}
* largest step: 5 ps at 2 GHz, where halving it to 2.5 ps moved the locked duties by 0.007 and 0.017 points and not
* the lock time (tt, 40 % in); 6.25 ps at 0.8 GHz, where a longer step was no faster
.param per={1/fin} tstop={ten+tjudge+205/fin} tmax={fin < 1.4e9 ? per/200 : per/100}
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
* The hand-written levels and the xschem leaves outside the core; the core's own leaves come with the cells of the
* run. A cell that the run is given replaces its copy here: the drawn core's extracted netlist under
* signoff/moidc_core.toml, each leaf under signoff/moidc.toml and make tran.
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
* sense network as after a long run of the clock with EN low, SN- and SN+ tied: Cf and Cg hold their precharge.
* The sense strings' midpoints (Cp through two half strings, about 1.7 ns) settle from the operating point well
* inside the 20 ns before EN, so only nets of the macro's own level are set: names inside the core differ in its
* extracted netlist. Setting the midpoints as well moved no figure (lock_ns 97.65 either way, tt, 2 GHz, 40 %).
.ic v(xdut.snm)={vdd/6} v(xdut.snp)={vdd/6}
.save v(ckp_out) v(ckn_out) v(en) v(xdut.vc) v(xdut.vref) i(vdd_src)
* KLU gave the same figures to the last printed digit, 5 % faster (tt, 2 GHz, 40 % in). reltol 1e-3 against 1e-4
* moved each locked duty by at most 0.014 points and the common error by 0.001 points, and no lock time, at 1.25
* times the speed at 2 GHz (tt, 40 % in); with the shorter wait above, a 0.8 GHz run takes 0.63 of its time (tt, 60 % in)
.options method=gear reltol=1e-3 klu
.tran 1p {tstop} 0 {tmax}

* control
.control
set num_threads=1
run
write loop.raw v(ckp_out) v(ckn_out) v(en) v(xdut.vc) v(xdut.vref) i(vdd_src)
.endc

.end
