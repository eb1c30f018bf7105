* Column periphery

.subckt column_periphery BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11
+ BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10
+ BLB11 BLB12 BLB13 BLB14 BLB15 PCH_B A0 WDEN D0 D1 D2 D3 D4 D5 D6 D7 SAE Q0
+ Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS

* precharge and equalise, one per column
xprecharge0 BL0 BLB0 PCH_B VDD precharge
xprecharge1 BL1 BLB1 PCH_B VDD precharge
xprecharge2 BL2 BLB2 PCH_B VDD precharge
xprecharge3 BL3 BLB3 PCH_B VDD precharge
xprecharge4 BL4 BLB4 PCH_B VDD precharge
xprecharge5 BL5 BLB5 PCH_B VDD precharge
xprecharge6 BL6 BLB6 PCH_B VDD precharge
xprecharge7 BL7 BLB7 PCH_B VDD precharge
xprecharge8 BL8 BLB8 PCH_B VDD precharge
xprecharge9 BL9 BLB9 PCH_B VDD precharge
xprecharge10 BL10 BLB10 PCH_B VDD precharge
xprecharge11 BL11 BLB11 PCH_B VDD precharge
xprecharge12 BL12 BLB12 PCH_B VDD precharge
xprecharge13 BL13 BLB13 PCH_B VDD precharge
xprecharge14 BL14 BLB14 PCH_B VDD precharge
xprecharge15 BL15 BLB15 PCH_B VDD precharge

* column select, write and sense, one set per bit
xmux0 BL0 BLB0 BL1 BLB1 DL0 DLB0 A0 VDD VSS column_mux
xwrite0 D0 WDEN DL0 DLB0 VDD VSS write_driver
xsense0 DL0 DLB0 SAE Q0 VDD VSS sense_amp
xmux1 BL2 BLB2 BL3 BLB3 DL1 DLB1 A0 VDD VSS column_mux
xwrite1 D1 WDEN DL1 DLB1 VDD VSS write_driver
xsense1 DL1 DLB1 SAE Q1 VDD VSS sense_amp
xmux2 BL4 BLB4 BL5 BLB5 DL2 DLB2 A0 VDD VSS column_mux
xwrite2 D2 WDEN DL2 DLB2 VDD VSS write_driver
xsense2 DL2 DLB2 SAE Q2 VDD VSS sense_amp
xmux3 BL6 BLB6 BL7 BLB7 DL3 DLB3 A0 VDD VSS column_mux
xwrite3 D3 WDEN DL3 DLB3 VDD VSS write_driver
xsense3 DL3 DLB3 SAE Q3 VDD VSS sense_amp
xmux4 BL8 BLB8 BL9 BLB9 DL4 DLB4 A0 VDD VSS column_mux
xwrite4 D4 WDEN DL4 DLB4 VDD VSS write_driver
xsense4 DL4 DLB4 SAE Q4 VDD VSS sense_amp
xmux5 BL10 BLB10 BL11 BLB11 DL5 DLB5 A0 VDD VSS column_mux
xwrite5 D5 WDEN DL5 DLB5 VDD VSS write_driver
xsense5 DL5 DLB5 SAE Q5 VDD VSS sense_amp
xmux6 BL12 BLB12 BL13 BLB13 DL6 DLB6 A0 VDD VSS column_mux
xwrite6 D6 WDEN DL6 DLB6 VDD VSS write_driver
xsense6 DL6 DLB6 SAE Q6 VDD VSS sense_amp
xmux7 BL14 BLB14 BL15 BLB15 DL7 DLB7 A0 VDD VSS column_mux
xwrite7 D7 WDEN DL7 DLB7 VDD VSS write_driver
xsense7 DL7 DLB7 SAE Q7 VDD VSS sense_amp

* data line wires, 10 um from mux to amplifier
cdl0 DL0 VSS 1.5f
cdlb0 DLB0 VSS 1.5f
cdl1 DL1 VSS 1.5f
cdlb1 DLB1 VSS 1.5f
cdl2 DL2 VSS 1.5f
cdlb2 DLB2 VSS 1.5f
cdl3 DL3 VSS 1.5f
cdlb3 DLB3 VSS 1.5f
cdl4 DL4 VSS 1.5f
cdlb4 DLB4 VSS 1.5f
cdl5 DL5 VSS 1.5f
cdlb5 DLB5 VSS 1.5f
cdl6 DL6 VSS 1.5f
cdlb6 DLB6 VSS 1.5f
cdl7 DL7 VSS 1.5f
cdlb7 DLB7 VSS 1.5f

* A0 and WDEN wires, 70 um across eight bit slices
ca0 A0 VSS 10.4f
cwden WDEN VSS 10.4f

.ends
