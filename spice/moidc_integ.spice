* moidc_integ: difference integrator
.subckt moidc_integ SENSEP SENSEN SNM SNP VC IAMP EN VREF VDD VSS
* the amplifier is enabled by the sense network's delayed enable END, with the release of the VC and SN ties
XAMP SNP SNM VC IAMP END VDD VSS moidc_opamp
XNET SENSEP SENSEN SNM SNP VC EN VREF END VDD VSS moidc_rcnet

* estimate: wire load of the schematic core, taken from the drawn core's extraction (VC mostly over the Cf array's
* bottom plates); left out of the LVS reference (make core-netlist) and replaced by the extracted core wherever that
* is simulated
CWVC VC VSS 475f
CWSNM SNM VSS 35f
CWSNP SNP VSS 25f
CWSN SNM SNP 70f
.ends
