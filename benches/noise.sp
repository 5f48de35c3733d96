MOIDC noise bench: each chain held at its switching points, output noise by .noise, slews by a short transient

* ngspice has no periodic noise analysis and its devices are silent in transient, so the output jitter is an estimate
* from .noise: with VC tied to VREF, each stage output in turn is held at VDD/2 by a DC search of its chain's input
* level (of the driver's own input for the driver stages), and .noise is run from that output. benches/noise.py
* integrates the noise of that stage's own devices from 1 kHz and from 5 MHz (the loop removes slower noise) to 10 GHz
* and divides it by the stage's slew at VDD/2 in the transient below (2 GHz, 50 % in). The stages' time errors add in
* root sum of squares per output edge, and the duty jitter is that of a cycle's two edges combined.
* KLU breaks .noise, so the sparse solver is chosen.

* models
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

* parameters
.param vdd=1.2 fin=2e9 din=0.5 tr=30p ncyc=10 tmax=1p
.param per={1/fin} tstop={ncyc/fin}

* sources
VDD vdd 0 {vdd}
IB vdd ibias 10u
* amplifier and DAC PMOS diodes stood in by their gate voltages
VIAMP iamp 0 {vdd-0.55}
VIREF iref 0 {vdd-0.5}
* complementary clock for the transient, both inputs starting low as in the chain bench
VPI pinp 0 pulse(0 {vdd} 0 {tr} {tr} {din*per-tr} {per})
VNI ninp 0 pulse(0 {vdd} {din*per} {tr} {tr} {(1-din)*per-tr} {per})
* DC level for the bias points: a coarse part and a fine part of range ESPAN's gain, both zero in the transient
VLEVEL level 0 dc 0 ac 1
VFINE fine 0 dc 0
ESPAN bias level fine 0 1
EPI pin pinp bias 0 1
ENI nin ninp bias 0 1
RPI pin ckp_in 50
RNI nin ckn_in 50
* VC held at the chains' balance point
VVC vc vref 0

* DUT
.include spice/moidc_pwchain.spice
XBIAS ibias iamp iref ictl vdd 0 moidc_bias
XCTL vc vref vgc vgf ictl vdd 0 moidc_vtoi
XP ckp_in ckp_sh vgc vgf vgc vgf vdd 0 moidc_pwchain
XN ckn_in ckn_sh vgf vgc vgf vgc vdd 0 moidc_pwchain
XDP drvp ckp_out xip dxp vdd 0 moidc_drv
XDN drvn ckn_out xin dxn vdd 0 moidc_drv
* estimate: wire load as in the core
CWVGC vgc 0 50f
CWVGF vgf 0 45f

* links, closed (1 ohm) in the transient
* Each noise run opens some (1 Gohm) and closes their alternatives. The drivers' coupled first nodes have no
* stable DC point with both at VDD/2, so the coupler input of the driver under test is held at VDD/2, its level at
* the crossing, while its own first node still loads the other coupler. The driver stages are biased from their
* own input, three stages of gain rather than ten.
RSP ckp_sh drvp 1
RSN ckn_sh drvn 1
RLP xip dxn 1
RLN xin dxp 1
RHP xip hold 1G
RHN xin hold 1G
RBP drvp bias 1G
RBN drvn bias 1G
VHOLD hold 0 {vdd/2}

* probes
* serializer clock buffer 40 fF, sense network end about 30 fF
CLP ckp_out 0 40f
CLN ckn_out 0 40f
CSP ckp_out 0 30f
CSN ckn_out 0 30f

* control
.options method=gear reltol=1e-4 vntol=1e-5 sparse
.tran {tmax} {tstop}
.control
set num_threads=1

* record the slews at VDD/2
run
write noise_tran.raw v(vdd) v(xp.b1) v(xp.b2) v(xp.c1) v(xp.c2) v(xp.c3) v(xp.c4) v(ckp_sh) v(dxp) v(xdp.b) v(ckp_out) v(xn.b1) v(xn.b2) v(xn.c1) v(xn.c2) v(xn.c3) v(xn.c4) v(ckn_sh) v(dxn) v(xdn.b) v(ckn_out)
destroy all

* find the bias point of each stage output by a coarse sweep of the level, then five sweeps each a hundred times finer;
* .noise at that point is written whole, and the stage's own devices are picked out afterwards

* hold the true chain's input at the level and the complement's at VSS, so that the closed latch of the drivers' first
* nodes stops the gain at the chain's end
alter eni gain = 0
foreach node xp.b1 xp.b2 xp.c1 xp.c2 xp.c3 xp.c4 ckp_sh
  alter vlevel dc = 0
  alter espan gain = 1.4
  repeat 6
    dc vfine 0 1 0.01
    let above = v($node) gt v(vdd) / 2
    let kept = length(above) * (1 - mean(abs(above - above[0])))
    alter vlevel dc = @vlevel[dc] + @espan[gain] * (kept - 1) / 100
    alter espan gain = @espan[gain] / 100
    destroy all
  end
  alter vfine dc = 0
  op
  wrdata noise_bias_$node v($node) v(vdd) v(bias) v(ckp_sh) v(ckn_sh)
  destroy all
  noise v($node) vlevel dec 20 1k 10g 1
  setplot previous
  write noise_$node
  destroy all
end

* bias the complement chain likewise
alter epi gain = 0
alter eni gain = 1
foreach node xn.b1 xn.b2 xn.c1 xn.c2 xn.c3 xn.c4 ckn_sh
  alter vlevel dc = 0
  alter espan gain = 1.4
  repeat 6
    dc vfine 0 1 0.01
    let above = v($node) gt v(vdd) / 2
    let kept = length(above) * (1 - mean(abs(above - above[0])))
    alter vlevel dc = @vlevel[dc] + @espan[gain] * (kept - 1) / 100
    alter espan gain = @espan[gain] / 100
    destroy all
  end
  alter vfine dc = 0
  op
  wrdata noise_bias_$node v($node) v(vdd) v(bias) v(ckp_sh) v(ckn_sh)
  destroy all
  noise v($node) vlevel dec 20 1k 10g 1
  setplot previous
  write noise_$node
  destroy all
end

* drive the true driver's input from the level, hold its coupler, and let the complement coupler load its first node
alter eni gain = 0
alter rsp = 1e9
alter rsn = 1e9
alter rbp = 1
alter rbn = 1
alter rlp = 1e9
alter rhp = 1
foreach node dxp xdp.b ckp_out
  alter vlevel dc = 0
  alter espan gain = 1.4
  repeat 6
    dc vfine 0 1 0.01
    let above = v($node) gt v(vdd) / 2
    let kept = length(above) * (1 - mean(abs(above - above[0])))
    alter vlevel dc = @vlevel[dc] + @espan[gain] * (kept - 1) / 100
    alter espan gain = @espan[gain] / 100
    destroy all
  end
  alter vfine dc = 0
  op
  wrdata noise_bias_$node v($node) v(vdd) v(bias) v(xip) v(xin) v(dxn)
  destroy all
  noise v($node) vlevel dec 20 1k 10g 1
  setplot previous
  write noise_$node
  destroy all
end

* bias the complement driver likewise
alter rlp = 1
alter rhp = 1e9
alter rln = 1e9
alter rhn = 1
foreach node dxn xdn.b ckn_out
  alter vlevel dc = 0
  alter espan gain = 1.4
  repeat 6
    dc vfine 0 1 0.01
    let above = v($node) gt v(vdd) / 2
    let kept = length(above) * (1 - mean(abs(above - above[0])))
    alter vlevel dc = @vlevel[dc] + @espan[gain] * (kept - 1) / 100
    alter espan gain = @espan[gain] / 100
    destroy all
  end
  alter vfine dc = 0
  op
  wrdata noise_bias_$node v($node) v(vdd) v(bias) v(xip) v(xin) v(dxp)
  destroy all
  noise v($node) vlevel dec 20 1k 10g 1
  setplot previous
  write noise_$node
  destroy all
end
.endc

.end
