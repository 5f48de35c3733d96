* MOIDC duty-cycle-correction macro

.subckt moidc CKP_IN CKN_IN CKP_OUT CKN_OUT EN T4 T3 T2 T1 T0 IBIAS VDD VSS

* bias from IBIAS
XBIAS IBIAS IAMP IREF ICTL VDD VSS moidc_bias

* chains and integrator, sensing the driver outputs
XCORE CKP_IN CKN_IN CKP_S CKN_S CKP_OUT CKN_OUT SNM SNP VC IAMP ICTL EN VREF VDD VSS moidc_core

* output drivers, their first nodes cross-coupled
XDRVP CKP_S CKP_OUT DXN DXP VDD VSS moidc_drv
XDRVN CKN_S CKN_OUT DXP DXN VDD VSS moidc_drv

* trim DAC into the summing nodes
XDAC T4 T3 T2 T1 T0 IREF SNM SNP VDD VSS moidc_dac

* estimate: wire load, removed once drawn (driver outputs to the sense network, bias lines)
CWOP CKP_OUT VSS 10f
CWON CKN_OUT VSS 10f
CWSNM SNM VSS 5f
CWSNP SNP VSS 5f
CWIAMP IAMP VSS 10f
CWIREF IREF VSS 10f
CWICTL ICTL VSS 10f

.ends moidc
