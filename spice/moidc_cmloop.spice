* moidc_cmloop: common-error integrator
*
* Senses the outputs' average against VDD/2 and drives VCM, the gate line of the actuator (moidc_cmact) that moves
* both outputs' high time alike. The loop: dVCM/dt = k c with c = (Dp + Dn)/2 - 1/2, closed through the drivers, whose
* gain K = dc/dVCM < 0 (higher VCM, shorter high time) the cmact bench measures.
*
* Sense (moidc_cmnet): Rs = 120 kohm from each output into SNP and from VDD and VSS into SNM, Rl = 90 kohm from each to
* VSS, so V(SNP) - V(SNM) = a VDD c with a = Rl / (Rs/2 + Rl) = 0.6, both inputs at 0.3 VDD behind 36 kohm.
* Integrator (Gm-C with a zero): the amplifier's first stage gm1 charges CINT (1.09 pF, in moidc_cmnet) through the
* output stage's Miller loop, RZ (130 kohm) in series:
*   VCM = -gm1 (RZ + 1/(s CINT)) (V(SNP) - V(SNM)),   L(s) = gm1 a VDD |K| (1 + s CINT RZ') / (s CINT),  RZ' = RZ - 1/gm5,
* a first-order loop, tau_cm = CINT / (gm1 a VDD |K|); the zero (116 ns) sits on the inputs' pole (36 kohm x 2.0 pF).
*
*                          tt       slow     fast      (50 % in; schematic)
*   gm1 (uS)               144      164      125       cmpm bench, DC point
*   K at 2 GHz (/V)        -0.115   -0.117   -0.067    cmact bench
*   K at 0.8 GHz (/V)      -0.046   -0.039   -0.027    cmact bench
*   tau_cm 2 GHz (ns)      92       89       167       CINT / (gm1 a VDD |K|); cmchain transient at tt: 91 ns
*   tau_cm 0.8 GHz (ns)    231      264      415
*   margin 2 GHz (deg)     64       69       70        cmpm bench, loop broken at the amplifier output
*   margin 0.8 GHz (deg)   81       87       83
* The main loop's tau is about 20-30 ns at 2 GHz (tt, fast), 9 ns at slow and 60-80 ns at 0.8 GHz: tau_cm is at least
* three times it at each corner and frequency.
*
* Why not moidc_rcnet's form, Cf from the - input to the output: the input pair that the offset needs (2 x 392 um2)
* puts 2.0 pF on each input, and the amplifier's own loop through Cf then needs a unity-gain frequency near 100 MHz; at
* 16 uA it gave 45 to 55 deg with a slow tail (docs/failures.md).

.subckt moidc_cmloop SENSEP SENSEN VCM IBIAS EN VDD VSS
XAMP SNP SNM IBIAS EN VCM INT VDD VSS moidc_cmamp
XNET SENSEP SENSEN EN SNP SNM VCM INT VDD VSS moidc_cmnet

* estimate: wire load, replaced once drawn (VCM runs to both drivers' actuators)
CWVCM VCM VSS 20f
CWSNP SNP VSS 5f
CWSNM SNM VSS 5f
.ends moidc_cmloop
