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
* VC swept by the control section from VSS to VDD
VVC VC 0 {vdd/2}

* DUT
XCTL VC VREF VGC VGF ICTL VDD 0 moidc_vtoi
* estimate: wire load of the mirror gates, as in the core (DC: no effect)
CWVGC VGC 0 15f
CWVGF VGF 0 15f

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

* control
.options method=gear reltol=1e-5 noopiter
.control
set num_threads=1
op
let top = v(vdd)
let stepv = 0.005
dc vvc 0 $&top $&stepv
write vtoi.raw v(vc) v(vref) v(vgc) v(vgf) i(vmf) i(vmc) v(vdd)
.endc

.end
