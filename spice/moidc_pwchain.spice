* pulse-width chain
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

* estimate: wire load, removed once drawn
CW1 S1 VSS 5f
CW2 S2 VSS 5f
CW3 S3 VSS 5f
CW4 S4 VSS 5f
CWO OUT VSS 3f
.ends
