vtoi: control converter alone, VC swept, each foot current read through a replica foot on a replica switch

* models
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

* parameters
.param vdd=1.2

* sources
VDD VDD 0 {vdd}
* bias block from IBIAS, as in the macro; its amplifier and DAC legs into resistors
IBIAS VDD IBIAS 10u
XBIAS IBIAS IAMP IREF ICTL VDD 0 moidc_bias
RIAMP VDD IAMP 100k
RIREF VDD IREF 100k
* VC swept by the control section from VSS to VDD, then set to VREF for the converter's lag
VVC VC 0 {vdd/2} ac 1

* DUT
XCTL VC VREF VGC VGF ICTL VDD 0 moidc_vtoi
* estimate: wire load of the mirror gates, as in the core (DC: no effect)
CWVGC VGC 0 50f
CWVGF VGF 0 45f

* probes
* One starved stage's foot and switch on each mirror gate (moidc_csinv: foot 5u/0.5u on switch 2.6u/0.13u, the
* switch on), drain held at VDD/2, where a starved fall crosses the receiver's threshold: the current that sets the
* stage's delay. VMF and VMC read it.
XMFF DF VGF XF 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XMSF XF VDD 0 0 sg13_lv_nmos w=2.6u l=0.13u ng=1 m=1
VMF MID DF 0
XMFC DC VGC XC 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XMSC XC VDD 0 0 sg13_lv_nmos w=2.6u l=0.13u ng=1 m=1
VMC MID DC 0
VMID MID 0 {vdd/2}
* the three other feet on each mirror gate (two chains, two stages each), their switches on: the gate load of the
* core for the lag; their current is not read
XLFF MID VGF XLF 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=3
XLSF XLF VDD 0 0 sg13_lv_nmos w=2.6u l=0.13u ng=1 m=3
XLFC MID VGC XLC 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=3
XLSC XLC VDD 0 0 sg13_lv_nmos w=2.6u l=0.13u ng=1 m=3

* control
.options method=gear reltol=1e-5 noopiter
.control
set num_threads=1
op
let top = v(vdd)
let stepv = 0.005
dc vvc 0 $&top $&stepv
write vtoi.raw v(vc) v(vref) v(vgc) v(vgf) i(vmf) i(vmc) v(vdd)
* lag from VC to each foot current at VC = VREF: the group delay between 1 and 2 MHz, far under the converter's
* poles, one part of the loop's delay t_d (see the integrator's loop analysis)
op
let vrefdc = v(vref)
alter vvc = $&vrefdc
ac lin 11 1e6 2e6
let phc = cph(i(vmc))
let phf = cph(i(vmf))
let lagc = (phc[0] - phc[10]) / (2 * pi * 1e6) * 1e9
let lagf = (phf[0] - phf[10]) / (2 * pi * 1e6) * 1e9
echo "lag_vgc_ns = $&lagc"
echo "lag_vgf_ns = $&lagf"
.endc

.end
