* Nitrow macro, 32 words x 8 bits

.subckt nitrow CLK EN WE A0 A1 A2 A3 A4
+ D0 D1 D2 D3 D4 D5 D6 D7 TRIM0 TRIM1 TRIM2
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS

* Array
xarray
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDD VSS array

* Row decoder and wordline drivers
xrows A1 A2 A3 A4 WLEN RWLEN DET
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL VDD VSS row_decoder

* Column periphery
xcolumns
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ PCH_B A0 WDEN D0 D1 D2 D3 D4 D5 D6 D7 SAE
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS column_periphery

* Replica timing generator
xreplica RWL RPCH_B TRIM0 TRIM1 TRIM2 ARM SAE RBLM DET VDD VSS replica_column
xtiming CLK EN WE RWL SAE PCH_B WLEN RWLEN RPCH_B WDEN ARM IDLE VDD VSS timing_control

* Wires across the array, 0.15 fF/um
* The drawn cell is 4.35 um by 1.46 um. RWL runs a row (70 um) to the
* replica column. SAE and PCH_B run the 70 um of the periphery plus 20 um
* to their drivers, and ARM and RPCH_B cross the same 90 um from the timing
* control to the column, whose own wiring is extracted.
cwire_rwl RWL VSS 10.4f
cwire_sae SAE VSS 13.5f
cwire_pch PCH_B VSS 13.5f
cwire_arm ARM VSS 13.5f
cwire_rpch RPCH_B VSS 13.5f
.ends nitrow
