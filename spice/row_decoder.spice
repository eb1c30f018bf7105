* Row decoder and wordline drivers

.subckt row_decoder A1 A2 A3 A4 WLEN_B RWLEN_B DET
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL VDD VSS

* Predecode A2:A1 and A4:A3
xlow A1 A2 PL0_B PL1_B PL2_B PL3_B VDD VSS predecoder
xhigh A3 A4 PH0_B PH1_B PH2_B PH3_B VDD VSS predecoder

* Row gates, row r = 4 * {A4,A3} + {A2,A1}
xg0 PL0_B PH0_B WLEN_B Y0 VDD VSS row_gate
xg1 PL1_B PH0_B WLEN_B Y1 VDD VSS row_gate
xg2 PL2_B PH0_B WLEN_B Y2 VDD VSS row_gate
xg3 PL3_B PH0_B WLEN_B Y3 VDD VSS row_gate
xg4 PL0_B PH1_B WLEN_B Y4 VDD VSS row_gate
xg5 PL1_B PH1_B WLEN_B Y5 VDD VSS row_gate
xg6 PL2_B PH1_B WLEN_B Y6 VDD VSS row_gate
xg7 PL3_B PH1_B WLEN_B Y7 VDD VSS row_gate
xg8 PL0_B PH2_B WLEN_B Y8 VDD VSS row_gate
xg9 PL1_B PH2_B WLEN_B Y9 VDD VSS row_gate
xg10 PL2_B PH2_B WLEN_B Y10 VDD VSS row_gate
xg11 PL3_B PH2_B WLEN_B Y11 VDD VSS row_gate
xg12 PL0_B PH3_B WLEN_B Y12 VDD VSS row_gate
xg13 PL1_B PH3_B WLEN_B Y13 VDD VSS row_gate
xg14 PL2_B PH3_B WLEN_B Y14 VDD VSS row_gate
xg15 PL3_B PH3_B WLEN_B Y15 VDD VSS row_gate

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

* Replica wordline
* The detector output ends RWL directly, a few gates ahead of SAE, so RBLM
* stops just past the trip point and its restore costs little energy.
xgr DET VSS RWLEN_B YR VDD VSS row_gate
xdr YR RWL VDD VSS wordline_driver
xloadr RWL VSS wordline_load

* Match the RWLEN_B fanout to WLEN_B with sixteen deselected row gates
xdummy0 VDD VDD RWLEN_B YD0 VDD VSS row_gate
xdummy1 VDD VDD RWLEN_B YD1 VDD VSS row_gate
xdummy2 VDD VDD RWLEN_B YD2 VDD VSS row_gate
xdummy3 VDD VDD RWLEN_B YD3 VDD VSS row_gate
xdummy4 VDD VDD RWLEN_B YD4 VDD VSS row_gate
xdummy5 VDD VDD RWLEN_B YD5 VDD VSS row_gate
xdummy6 VDD VDD RWLEN_B YD6 VDD VSS row_gate
xdummy7 VDD VDD RWLEN_B YD7 VDD VSS row_gate
xdummy8 VDD VDD RWLEN_B YD8 VDD VSS row_gate
xdummy9 VDD VDD RWLEN_B YD9 VDD VSS row_gate
xdummy10 VDD VDD RWLEN_B YD10 VDD VSS row_gate
xdummy11 VDD VDD RWLEN_B YD11 VDD VSS row_gate
xdummy12 VDD VDD RWLEN_B YD12 VDD VSS row_gate
xdummy13 VDD VDD RWLEN_B YD13 VDD VSS row_gate
xdummy14 VDD VDD RWLEN_B YD14 VDD VSS row_gate
xdummy15 VDD VDD RWLEN_B YD15 VDD VSS row_gate

* Wires, 0.15 fF/um
* Predecoded lines run the 17 rows (43 um) plus 10 um from the predecoders.
* WLEN_B and RWLEN_B run side by side the same 43 um plus 20 um from the
* timing control, so both get the same wire.
cwire_pl0 PL0_B VSS 8f
cwire_pl1 PL1_B VSS 8f
cwire_pl2 PL2_B VSS 8f
cwire_pl3 PL3_B VSS 8f
cwire_ph0 PH0_B VSS 8f
cwire_ph1 PH1_B VSS 8f
cwire_ph2 PH2_B VSS 8f
cwire_ph3 PH3_B VSS 8f
cwire_wlen WLEN_B VSS 9.5f
cwire_rwlen RWLEN_B VSS 9.5f
.ends row_decoder
