* moidc_integ: difference integrator
.subckt moidc_integ SENSEP SENSEN SNM SNP VC IAMP EN VREF VDD VSS
XAMP SNP SNM VC IAMP EN VDD VSS moidc_opamp
XNET SENSEP SENSEN SNM SNP VC EN VREF VDD VSS moidc_rcnet

* estimate: wire load, removed once drawn
CWVC VC VSS 20f
CWSNM SNM VSS 10f
CWSNP SNP VSS 10f
.ends
