* MOIDC core: both pulse-width chains, the control converter and the integrator

.subckt moidc_core CKP_IN CKN_IN CKP_S CKN_S SENSEP SENSEN SNM SNP VC IAMP ICTL EN VREF VDD VSS

* control converter: VC against its own reference into the feet's mirror gates
XCTL VC VREF VGC VGF ICTL VDD VSS moidc_vtoi

* true chain: stages 1 and 3 on VGC, which rises with VC
XCHP CKP_IN CKP_S VGC VGF VGC VGF VDD VSS moidc_pwchain

* complement chain: stages 2 and 4 on VGC
XCHN CKN_IN CKN_S VGF VGC VGF VGC VDD VSS moidc_pwchain

* difference integrator
XINT SENSEP SENSEN SNM SNP VC IAMP EN VREF VDD VSS moidc_integ

* estimate: wire load of the schematic core from the drawn core's extraction (mirror gates across both chains, VC
* to the converter); the LVS
* reference (make core-netlist) leaves it out, and the extracted core replaces this subcircuit where it is simulated
CWVGC VGC VSS 50f
CWVGF VGF VSS 45f
CWVC VC VSS 5f

.ends moidc_core
