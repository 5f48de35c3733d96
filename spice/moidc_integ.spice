* moidc_integ: difference integrator
.subckt moidc_integ SENSEP SENSEN SNM SNP VC IAMP EN VBN VDD VSS
XAMP SNP SNM VC IAMP EN VDD VSS moidc_opamp
XNET SENSEP SENSEN SNM SNP VC EN VBN VDD VSS moidc_rcnet

* estimate: wire load, removed once drawn
CWVC VC VSS 40f
* estimate: wire load, removed once drawn
CWSNM SNM VSS 10f
* estimate: wire load, removed once drawn
CWSNP SNP VSS 10f
.ends
