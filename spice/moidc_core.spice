* MOIDC core: both pulse-width chains and the integrator

.subckt moidc_core CKP_IN CKN_IN CKP_S CKN_S SENSEP SENSEN SNM SNP VC IAMP EN VBN VDD VSS

* true chain: controlled stages 1 and 3
XCHP CKP_IN CKP_S VC VBN VC VBN VDD VSS moidc_pwchain

* complement chain: controlled stages 2 and 4
XCHN CKN_IN CKN_S VBN VC VBN VC VDD VSS moidc_pwchain

* difference integrator
XINT SENSEP SENSEN SNM SNP VC IAMP EN VBN VDD VSS moidc_integ

* estimate: wire load, removed once drawn (VC across both chains, VBN the same)
CWVC VC VSS 15f
CWVBN VBN VSS 15f

.ends moidc_core
