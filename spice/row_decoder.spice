* Row decoder and wordline drivers

.subckt row_decoder A1 A2 A3 A4 WLEN RWLEN DET ARM
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL VDD VSS

* Predecode A2:A1 with the wordline enable, and A4:A3
* WLEN gates the four low lines rather than sixteen row gates, so one
* predecoded line toggles per access.
xlow A1 A2 PL0_B PL1_B PL2_B PL3_B VDD VSS WLEN predecoder
xhigh A3 A4 PH0_B PH1_B PH2_B PH3_B VDD VSS VDD predecoder

* End of a read's wordline
* Each group of four rows ends its own read: END rises once one of its
* wordlines has risen past about 0.75 VDD, cuts the row through its gate
* before SAE and is held until CLK falls. IDLE is low from RWLEN until ARM
* falls, so a write keeps its wordline until CLK falls. The high predecoded
* line enables only the selected group, so the three others do not toggle.
xenable RWLEN ARM IDLE VDD VSS wordline_end_enable
xend0 WL0 WL1 WL2 WL3 PH0_B IDLE END0 VDD VSS wordline_end
xend1 WL4 WL5 WL6 WL7 PH1_B IDLE END1 VDD VSS wordline_end
xend2 WL8 WL9 WL10 WL11 PH2_B IDLE END2 VDD VSS wordline_end
xend3 WL12 WL13 WL14 WL15 PH3_B IDLE END3 VDD VSS wordline_end

* Row gates, row r = 4 * {A4,A3} + {A2,A1}
xg0 PL0_B PH0_B END0 Y0 VDD VSS row_gate
xg1 PL1_B PH0_B END0 Y1 VDD VSS row_gate
xg2 PL2_B PH0_B END0 Y2 VDD VSS row_gate
xg3 PL3_B PH0_B END0 Y3 VDD VSS row_gate
xg4 PL0_B PH1_B END1 Y4 VDD VSS row_gate
xg5 PL1_B PH1_B END1 Y5 VDD VSS row_gate
xg6 PL2_B PH1_B END1 Y6 VDD VSS row_gate
xg7 PL3_B PH1_B END1 Y7 VDD VSS row_gate
xg8 PL0_B PH2_B END2 Y8 VDD VSS row_gate
xg9 PL1_B PH2_B END2 Y9 VDD VSS row_gate
xg10 PL2_B PH2_B END2 Y10 VDD VSS row_gate
xg11 PL3_B PH2_B END2 Y11 VDD VSS row_gate
xg12 PL0_B PH3_B END3 Y12 VDD VSS row_gate
xg13 PL1_B PH3_B END3 Y13 VDD VSS row_gate
xg14 PL2_B PH3_B END3 Y14 VDD VSS row_gate
xg15 PL3_B PH3_B END3 Y15 VDD VSS row_gate

* Wordline drivers
xd0 Y0 WL0 VDD VSS wordline_driver
xd1 Y1 WL1 VDD VSS wordline_driver
xd2 Y2 WL2 VDD VSS wordline_driver
xd3 Y3 WL3 VDD VSS wordline_driver
xd4 Y4 WL4 VDD VSS wordline_driver
xd5 Y5 WL5 VDD VSS wordline_driver
xd6 Y6 WL6 VDD VSS wordline_driver
xd7 Y7 WL7 VDD VSS wordline_driver
xd8 Y8 WL8 VDD VSS wordline_driver
xd9 Y9 WL9 VDD VSS wordline_driver
xd10 Y10 WL10 VDD VSS wordline_driver
xd11 Y11 WL11 VDD VSS wordline_driver
xd12 Y12 WL12 VDD VSS wordline_driver
xd13 Y13 WL13 VDD VSS wordline_driver
xd14 Y14 WL14 VDD VSS wordline_driver
xd15 Y15 WL15 VDD VSS wordline_driver

* Replica wordline, from its own enable
xreplica RWLEN DET RWL VDD VSS replica_wordline

* Wires, 0.15 fF/um
* Predecoded lines run the 17 rows (25 um) plus 10 um from the predecoders.
* WLEN and RWLEN run side by side from the timing control to the
* predecoders, so both get the same wire.
cwire_pl0 PL0_B VSS 5.2f
cwire_pl1 PL1_B VSS 5.2f
cwire_pl2 PL2_B VSS 5.2f
cwire_pl3 PL3_B VSS 5.2f
cwire_ph0 PH0_B VSS 5.2f
cwire_ph1 PH1_B VSS 5.2f
cwire_ph2 PH2_B VSS 5.2f
cwire_ph3 PH3_B VSS 5.2f
cwire_wlen WLEN VSS 3f
cwire_rwlen RWLEN VSS 3f
* Each END runs its four rows from the gates beside the predecoders.
cwire_end0 END0 VSS 2.4f
cwire_end1 END1 VSS 2.4f
cwire_end2 END2 VSS 2.4f
cwire_end3 END3 VSS 2.4f
* IDLE runs past the four end cells beside the predecoders.
cwire_idle IDLE VSS 2.4f
.ends row_decoder
