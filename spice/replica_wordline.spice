* Replica wordline

.subckt replica_wordline RWLEN DET RWL VDD VSS

* Enable gate, a predecoder copy with both address inputs high
xpre VDD VDD RP0_B RP1_B RP2_B RP_B VDD VSS RWLEN predecoder

* Load RP_B like a predecoded line, four row gates and the same wire
* DET enters on the END input, whose NMOS is twice the address NMOS and
* whose PMOS sits next to YR, so RWL ends sooner after the trip and RBLM
* stops nearer the threshold.
xgate RP_B VSS DET YR VDD VSS row_gate
xdummy0 RP_B VDD VSS YD0 VDD VSS row_gate
xdummy1 RP_B VDD VSS YD1 VDD VSS row_gate
xdummy2 RP_B VDD VSS YD2 VDD VSS row_gate
cwire_rp RP_B VSS 5.2f

* Driver and one row of access gates
* Its output PMOS is 4.0 um against the array drivers' 1.5 um, so RWL rises
* ahead of a decoded row and SAE keeps the short access.
xdriver YR RWL VDD VSS replica_wordline_driver
xload RWL VSS wordline_load

.ends replica_wordline
