* pulse-width chain
*
* Hand analysis (figures at tt unless named; C the starved node, Q = C VDD/2 the charge a starved edge removes)
* Delay against control. A starved stage falls in t = Q / I. The converter gives the controlled feet I0 (1 + x) and
* the others I0 (1 - x), so the true chain's rising edge passes two stages at I0 (1 + x) and its falling edge two at
* I0 (1 - x): its high time moves by dT = 2 t0 (1/(1 - x) - 1/(1 + x)) = 4 t0 x / (1 - x^2), odd in x, and the
* complement's by -dT. With C about 13 fF and I0 about 280 uA (foot diodes at 47 uA, feet six times larger;
* 230 uA slow, 340 uA fast), t0 = C VDD / (2 I0) is about 28 ps (31 ps slow, 25 ps fast).
* Range. +-150 ps at 0.8 GHz needs x / (1 - x^2) = 150 / (4 t0), x = +-0.6; the converter reaches -0.58 at
* VC = 0.3 V and +0.95 at VDD - 0.25 V (tt), so the far ends lose pulses, which keeps the sign.
* Gain spread. d(Dp - Dn)/dx = 8 t0 (1 + x^2) / ((1 - x^2)^2 T). The 2 GHz lock points sit near x = 0.3, the
* 0.8 GHz ones near x = 0.5: 2.6e-3 against 1.8e-3 per unit x, a ratio of 1.5, and the converter is near-linear over
* +-0.2 V, so the spread is about 1.5 to 2 (budget 5).
* Mismatch. Foot 5u/0.5u: sigma(VT) = 3.9 mV / sqrt(2.5) = 2.5 mV, gm/I about 8 /V, 2.0 % of I0, 0.56 ps on a
* 28 ps edge. Receivers: head 2.5u/0.13u (3.9 mV) and switch 2.6u/0.13u (6.7 mV) trip about 4 mV apart on a ramp of
* I0 / C = 21 mV/ps, 0.19 ps. A gate-offset scan of one chain (chain deck, tt) gave about 0.07 % of common error
* per device sigma, 1 % 3 sigma for the twelve starved-stage devices alone, so the chains cannot meet the 0.35 %
* budget by their own size. The drivers' cross-coupled first nodes (moidc_drv) divide every term ahead of them by
* about 100; what is left comes from the drivers behind the coupler. The foot diodes are shared by four feet, so
* their mismatch moves the balance point, which the trim removes.

.subckt moidc_pwchain IN OUT S1 S2 S3 S4 VDD VSS

* input buffer, same in both chains
XB1 IN B1 VDD VSS moidc_inv
XB2 B1 B2 VDD VSS moidc_inv

* starved stages
XC1 B2 C1 S1 VDD VSS moidc_csinv
XC2 C1 C2 S2 VDD VSS moidc_csinv
XC3 C2 C3 S3 VDD VSS moidc_csinv
XC4 C3 C4 S4 VDD VSS moidc_csinv

* sharpening inverter
XSH C4 OUT VDD VSS moidc_inv

* estimate: wire load of the schematic core; left out of the LVS reference (make core-netlist) and replaced by
* the extracted core wherever that is simulated
CW1 S1 VSS 5f
CW2 S2 VSS 5f
CW3 S3 VSS 5f
CW4 S4 VSS 5f
CWO OUT VSS 3f
.ends
