MOIDC driver pair: the two output drivers as in the macro, SH-like clocks at independent duties

* models
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

* parameters
* tsh: 0-100 % ramp of each SH-like clock, 70 ps: 42 ps from 20 to 80 % and 56 ps from 10 to 90 %, the SH edges of
* the chain at slow (chain deck, slow, 2 GHz, 50 % in, VC 0.5 and 0.6 V: 38 to 42 ps and 56 to 60 ps). Kept at
* every corner: faster corners have faster SH edges (26 to 33 ps 20-80 at fast), so the ramp is the harder case
* there. Ideal ramps rather than a pulse through an inverter sized like XSH (moidc_inv): that inverter on a fast ramp
* gives 28 to 33 ps at slow, and on a ramp slow enough for the chain's edge it cannot pass the 100 ps pulses of 20 %
* at 2 GHz.
.param vdd=1.2 fin=2e9 ncyc=12 tsh=70p
.param per={1/fin} tstop={ncyc/fin} tmax={per/200}

* sources
VDD vdd 0 {vdd}

* DUT
* One pair and its loads. The SH-like clocks, their edges placed by their 50 % points: CKP_S high for dp of the
* period from t = 0, CKN_S rising at T/2 and high for dn of the period. dp and dn from 20 to 80 % leave at least
* 30 ps flat between the ramps at 2 GHz.
.subckt drvpair_cell CKP_S CKN_S CKP_OUT CKN_OUT DXP DXN VDD VSS dp=0.5 dn=0.5
VSHP CKP_S VSS pulse({vdd} 0 {dp*per - tsh/2} {tsh} {tsh} {(1-dp)*per - tsh} {per})
VSHN CKN_S VSS pulse(0 {vdd} {per/2 - tsh/2} {tsh} {tsh} {dn*per - tsh} {per})
* the drivers as XDRVP and XDRVN in spice/moidc.spice, their first nodes DXP and DXN cross-coupled; each pair
* starts from one of their two states
XDRVP CKP_S CKP_OUT DXN DXP VDD VSS moidc_drv
XDRVN CKN_S CKN_OUT DXP DXN VDD VSS moidc_drv
* each output: serializer clock buffer 40 fF, sense network 30 fF, wire 10 fF (CWOP/CWON in spice/moidc.spice)
CBP CKP_OUT VSS 40f
CBN CKN_OUT VSS 40f
CSP CKP_OUT VSS 30f
CSN CKN_OUT VSS 30f
CWP CKP_OUT VSS 10f
CWN CKN_OUT VSS 10f
.ends drvpair_cell

* grid: benches/drvpair.py writes one pair per grid point and start state between these two lines; this
* example is Dp = Dn = 50 %, started with DXP high and DXN low (against CKP_S, which is high at t = 0)
X1 ckp_s_1 ckn_s_1 ckp_out_1 ckn_out_1 dxp_1 dxn_1 vdd 0 drvpair_cell dp=0.5 dn=0.5
.ic v(dxp_1)=1.2 v(dxn_1)=0
* grid: end

* probes
.save v(ckp_s_1) v(ckn_s_1) v(ckp_out_1) v(ckn_out_1)

* control
* largest step 1/200 of a period (2.5 ps at 2 GHz): halving it moved no follow flag and no output duty by more than
* 0.007 points (tt)
.options method=gear reltol=1e-4 klu
.tran 1p {tstop} 0 {tmax}
.control
set num_threads=1
run
write drvpair.raw
.endc
.end
