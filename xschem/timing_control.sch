v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -800 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} 0 -780 0 0 {name=p2 lab=EN}
C {devices/ipin.sym} 0 -760 0 0 {name=p3 lab=WE}
C {devices/ipin.sym} 0 -740 0 0 {name=p4 lab=RWL}
C {devices/ipin.sym} 0 -720 0 0 {name=p5 lab=SAE}
C {devices/opin.sym} 0 -700 0 0 {name=p6 lab=PCH_B}
C {devices/opin.sym} 0 -680 0 0 {name=p7 lab=WLEN}
C {devices/opin.sym} 0 -660 0 0 {name=p8 lab=RWLEN}
C {devices/opin.sym} 0 -640 0 0 {name=p9 lab=RPCH_B}
C {devices/opin.sym} 0 -620 0 0 {name=p10 lab=WDEN}
C {devices/opin.sym} 0 -600 0 0 {name=p11 lab=ARM}
C {devices/opin.sym} 0 -590 0 0 {name=p14 lab=IDLE}
C {devices/iopin.sym} 0 -580 0 0 {name=p12 lab=VDD}
C {devices/iopin.sym} 0 -560 0 0 {name=p13 lab=VSS}
C {sky130_stdcells/and2_1.sym} 200 -600 0 0 {name=xaccess VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 140 -620 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 140 -580 0 0 {name=l2 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 260 -600 0 0 {name=l3 sig_type=std_logic lab=ACCESS}
T {access phase, light fanout} 140 -510 0 0 0.2 0.2 {}
C {sky130_stdcells/and2b_1.sym} 500 -600 0 0 {name=xread VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 440 -620 0 0 {name=l4 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 440 -580 0 0 {name=l5 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 560 -600 0 0 {name=l6 sig_type=std_logic lab=READ}
T {read decode, static in the access} 440 -510 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 800 -600 0 0 {name=xreadclk VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 740 -620 0 0 {name=l7 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 740 -580 0 0 {name=l8 sig_type=std_logic lab=READ}
C {devices/lab_pin.sym} 860 -600 0 0 {name=l9 sig_type=std_logic lab=READ_CLK}
T {read phase, light fanout} 740 -510 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1100 -600 0 0 {name=xwlenreq VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1040 -620 0 0 {name=l10 sig_type=std_logic lab=PCH_B}
C {devices/lab_pin.sym} 1040 -580 0 0 {name=l11 sig_type=std_logic lab=ACCESS}
C {devices/lab_pin.sym} 1160 -600 0 0 {name=l12 sig_type=std_logic lab=WLEN_REQUEST_B}
T {waits for PCH_B, small input load} 1040 -510 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1400 -600 0 0 {name=xrwlenreq VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1340 -620 0 0 {name=l13 sig_type=std_logic lab=PCH_B}
C {devices/lab_pin.sym} 1340 -580 0 0 {name=l14 sig_type=std_logic lab=READ_CLK}
C {devices/lab_pin.sym} 1460 -600 0 0 {name=l15 sig_type=std_logic lab=RWLEN_REQUEST_B}
T {same cell as the WLEN request} 1340 -510 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_2.sym} 1700 -600 0 0 {name=xwlenend VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1640 -620 0 0 {name=l16 sig_type=std_logic lab=WLEN_REQUEST_B}
C {devices/lab_pin.sym} 1640 -580 0 0 {name=l17 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 1760 -600 0 0 {name=l18 sig_type=std_logic lab=WLEN}
T {SAE ends the wordline, drives four predecoder enables} 1640 -510 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_2.sym} 200 -350 0 0 {name=xrwlenend VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 140 -370 0 0 {name=l19 sig_type=std_logic lab=RWLEN_REQUEST_B}
C {devices/lab_pin.sym} 140 -330 0 0 {name=l20 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 260 -350 0 0 {name=l21 sig_type=std_logic lab=RWLEN}
T {same cell as the WLEN end} 140 -260 0 0 0.2 0.2 {}
C {sky130_stdcells/nor3_1.sym} 1100 -350 0 0 {name=xactive VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1040 -390 0 0 {name=l26 sig_type=std_logic lab=WLEN}
C {devices/lab_pin.sym} 1040 -350 0 0 {name=l27 sig_type=std_logic lab=RWLEN}
C {devices/lab_pin.sym} 1040 -310 0 0 {name=l27b sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 1160 -350 0 0 {name=l28 sig_type=std_logic lab=BUSY_B}
T {SAE holds precharge off until the amplifiers reset} 1040 -260 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd1_1.sym} 1400 -350 0 0 {name=xhold VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1360 -350 0 0 {name=l29 sig_type=std_logic lab=BUSY_B}
C {devices/lab_pin.sym} 1440 -350 0 0 {name=l30 sig_type=std_logic lab=HOLD_B}
T {covers the far wordline fall at ss} 1340 -260 0 0 0.2 0.2 {}
C {sky130_stdcells/a21boi_2.sym} 1700 -350 0 0 {name=xpch VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1620 -390 0 0 {name=l31 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1620 -350 0 0 {name=l32 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1620 -310 0 0 {name=l33 sig_type=std_logic lab=HOLD_B}
C {devices/lab_pin.sym} 1780 -350 0 0 {name=l34 sig_type=std_logic lab=PCH_N}
T {rises at once, falls after the hold} 1640 -260 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_6.sym} 200 -100 0 0 {name=xpchbuf VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 -100 0 0 {name=l35 sig_type=std_logic lab=PCH_N}
C {devices/lab_pin.sym} 240 -100 0 0 {name=l36 sig_type=std_logic lab=PCH_B}
T {48 PMOS gates of 1 um and wire} 140 -10 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 500 -100 0 0 {name=xrpch VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 440 -120 0 0 {name=l37 sig_type=std_logic lab=READ_CLK}
C {devices/lab_pin.sym} 440 -80 0 0 {name=l38 sig_type=std_logic lab=SAE_B}
C {devices/lab_pin.sym} 560 -100 0 0 {name=l39 sig_type=std_logic lab=RPCH}
T {replica precharge off until SAE} 440 -10 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 800 -100 0 0 {name=xsae VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 -100 0 0 {name=l40 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 840 -100 0 0 {name=l41 sig_type=std_logic lab=SAE_B}
T {one gate load on SAE} 740 -10 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 1100 -100 0 0 {name=xrpchbuf VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1060 -100 0 0 {name=l42 sig_type=std_logic lab=RPCH}
C {devices/lab_pin.sym} 1140 -100 0 0 {name=l43 sig_type=std_logic lab=RPCH_B}
T {replica precharge gates and wire} 1040 -10 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1400 -100 0 0 {name=xarmset VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1340 -120 0 0 {name=l44 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 1340 -80 0 0 {name=l45 sig_type=std_logic lab=READ_CLK}
C {devices/lab_pin.sym} 1460 -100 0 0 {name=l46 sig_type=std_logic lab=ARM_SET_B}
T {RWL on the pin next to Y for an early trip} 1340 -10 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1700 -100 0 0 {name=xarmhold VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1640 -120 0 0 {name=l47 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 1640 -80 0 0 {name=l48 sig_type=std_logic lab=READ_CLK}
C {devices/lab_pin.sym} 1760 -100 0 0 {name=l49 sig_type=std_logic lab=ARM_HOLD_B}
T {holds ARM after RWL falls, until CLK falls} 1640 -10 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_2.sym} 200 150 0 0 {name=xarm VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 140 130 0 0 {name=l50 sig_type=std_logic lab=ARM_SET_B}
C {devices/lab_pin.sym} 140 170 0 0 {name=l51 sig_type=std_logic lab=ARM_HOLD_B}
C {devices/lab_pin.sym} 260 150 0 0 {name=l52 sig_type=std_logic lab=ARM}
T {sae_driver latch and wire, two stages after RWL} 140 240 0 0 0.2 0.2 {}
C {sky130_stdcells/and4_4.sym} 500 150 0 0 {name=xwden VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 440 90 0 0 {name=l53 sig_type=std_logic lab=PCH_B}
C {devices/lab_pin.sym} 440 130 0 0 {name=l54 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 440 170 0 0 {name=l55 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 440 210 0 0 {name=l56 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 560 150 0 0 {name=l57 sig_type=std_logic lab=WDEN}
T {eight write drivers, 24 um of NMOS gate} 440 240 0 0 0.2 0.2 {}
C {sky130_stdcells/nor3_1.sym} 800 150 0 0 {name=xidle VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 740 110 0 0 {name=l58 sig_type=std_logic lab=WLEN}
C {devices/lab_pin.sym} 740 150 0 0 {name=l59 sig_type=std_logic lab=RWLEN}
C {devices/lab_pin.sym} 740 190 0 0 {name=l60 sig_type=std_logic lab=WDEN}
C {devices/lab_pin.sym} 860 150 0 0 {name=l61 sig_type=std_logic lab=IDLE}
T {opens the input latches; WLEN gates the predecoders} 740 240 0 0 0.2 0.2 {}
