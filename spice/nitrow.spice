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

* Input latches, open while CLK is low and IDLE is high
xfrontend CLK IDLE EN WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7
+ EN_L WE_L A_L0 A_L1 A_L2 A_L3 A_L4 D_L0 D_L1 D_L2 D_L3 D_L4 D_L5 D_L6 D_L7
+ VDD VSS nitrow_frontend

* Row decoder and wordline drivers
xrows A_L1 A_L2 A_L3 A_L4 WLEN RWLEN DET ARM
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL VDD VSS row_decoder

* Column periphery
xcolumns
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ PCH_B A_L0 WDEN D_L0 D_L1 D_L2 D_L3 D_L4 D_L5 D_L6 D_L7 SAE
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS column_periphery

* Replica timing generator
xreplica RWL RPCH_B TRIM0 TRIM1 TRIM2 ARM SAE RBLM DET VDD VSS replica_column
xtiming CLK EN_L WE_L RWL SAE PCH_B WLEN RWLEN RPCH_B WDEN ARM IDLE VDD VSS timing_control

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

* Latched inputs from the front end beside the timing control. A_L0 crosses
* the periphery (90 um), each D_L reaches its write driver (45 um on
* average), A_L4:A_L1 run 20 um into the decoder and EN_L and WE_L 10 um.
cwire_a_l0 A_L0 VSS 13.5f
cwire_a_l1 A_L1 VSS 3f
cwire_a_l2 A_L2 VSS 3f
cwire_a_l3 A_L3 VSS 3f
cwire_a_l4 A_L4 VSS 3f
cwire_d_l0 D_L0 VSS 6.8f
cwire_d_l1 D_L1 VSS 6.8f
cwire_d_l2 D_L2 VSS 6.8f
cwire_d_l3 D_L3 VSS 6.8f
cwire_d_l4 D_L4 VSS 6.8f
cwire_d_l5 D_L5 VSS 6.8f
cwire_d_l6 D_L6 VSS 6.8f
cwire_d_l7 D_L7 VSS 6.8f
cwire_en_l EN_L VSS 1.5f
cwire_we_l WE_L VSS 1.5f
.ends nitrow
