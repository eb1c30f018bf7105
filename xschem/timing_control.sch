v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {access phase, light fanout} 540 -1480 0 0 0.2 0.2 {}
T {read decode, static in the access} 540 -1230 0 0 0.2 0.2 {}
T {read phase, light fanout} 840 -1250 0 0 0.2 0.2 {}
T {waits for PCH_B, small input load} 1140 -1500 0 0 0.2 0.2 {}
T {same cell as the WLEN request} 1140 -1270 0 0 0.2 0.2 {}
T {SAE ends the wordline, drives four predecoder enables} 1440 -1480 0 0 0.2 0.2 {}
T {same cell as the WLEN end} 1440 -1250 0 0 0.2 0.2 {}
T {any wordline enable still high} 1840 -1800 0 0 0.2 0.2 {}
T {one gate of hold, a write restores its full swing within the low phase at ss} 2120 -1660 0 0 0.2 0.2 {}
T {rises at once, falls on SAE low after the hold, SAE next to Y} 2360 -1860 0 0 0.2 0.2 {}
T {16 precharge cells of 2.42 um gate and wire} 2600 -1680 0 0 0.2 0.2 {}
T {replica precharge off until SAE} 1140 -640 0 0 0.2 0.2 {}
T {one gate load on SAE} 560 -600 0 0 0.2 0.2 {}
T {replica precharge gates and wire} 1460 -620 0 0 0.2 0.2 {}
T {RWL on the pin next to Y for an early trip} 1140 -1030 0 0 0.2 0.2 {}
T {holds ARM after RWL falls, until CLK falls} 1140 -760 0 0 0.2 0.2 {}
T {sae_driver latch and wire, two stages after RWL} 1440 -1010 0 0 0.2 0.2 {}
T {eight write drivers, 24 um of NMOS gate} 1140 -320 0 0 0.2 0.2 {}
T {opens the input latches while WLEN keeps the predecoders gated} 1840 -340 0 0 0.2 0.2 {}
N 40 -1880 120 -1880 {}
N 120 -1880 120 -1420 {}
N 120 -1420 120 -1190 {}
N 120 -1190 120 -160 {}
N 40 -1920 160 -1920 {}
N 160 -1920 160 -1380 {}
N 160 -1380 160 -1130 {}
N 160 -1130 160 -120 {}
N 40 -1960 200 -1960 {}
N 200 -1960 200 -1170 {}
N 200 -1170 200 -200 {}
N 40 -2000 240 -2000 {}
N 240 -2000 240 -970 {}
N 40 -2040 280 -2040 {}
N 280 -2040 280 -540 {}
N 120 -1420 540 -1420 {}
N 160 -1380 540 -1380 {}
N 200 -1170 540 -1170 {}
N 160 -1130 540 -1130 {}
N 120 -1190 840 -1190 {}
N 660 -1150 840 -1150 {}
N 660 -1400 1140 -1400 {}
N 960 -1170 1040 -1170 {}
N 1040 -1170 1140 -1170 {}
N 1260 -1420 1440 -1420 {}
N 1260 -1190 1440 -1190 {}
N 1560 -1400 1600 -1400 {}
N 1600 -1400 2900 -1400 {}
N 1560 -1170 1640 -1170 {}
N 1640 -1170 2900 -1170 {}
N 280 -2040 1380 -2040 {}
N 1380 -2040 1380 -1380 {}
N 1380 -1380 1380 -1150 {}
N 1380 -1150 1440 -1150 {}
N 1380 -1380 1440 -1380 {}
N 1380 -2040 1800 -2040 {}
N 1800 -2040 1800 -1660 {}
N 1800 -1660 1800 -1640 {}
N 1800 -1640 2320 -1640 {}
N 2320 -1640 2320 -1680 {}
N 2320 -1680 2340 -1680 {}
N 1600 -1400 1600 -1740 {}
N 1600 -1740 1840 -1740 {}
N 1640 -1170 1640 -1700 {}
N 1640 -1700 1840 -1700 {}
N 1960 -1720 2040 -1720 {}
N 2040 -1720 2040 -1700 {}
N 2040 -1700 2120 -1700 {}
N 2200 -1700 2240 -1700 {}
N 2240 -1700 2240 -1720 {}
N 2240 -1720 2340 -1720 {}
N 2500 -1740 2600 -1740 {}
N 2680 -1740 2740 -1740 {}
N 2740 -1740 2900 -1740 {}
N 120 -1880 2300 -1880 {}
N 2300 -1880 2300 -1800 {}
N 2300 -1800 2340 -1800 {}
N 160 -1920 2260 -1920 {}
N 2260 -1920 2260 -1760 {}
N 2260 -1760 2340 -1760 {}
N 2740 -1740 2740 -1580 {}
N 2740 -1580 1100 -1580 {}
N 1100 -1580 1100 -1440 {}
N 1100 -1440 1100 -1210 {}
N 1100 -1210 1140 -1210 {}
N 1100 -1440 1140 -1440 {}
N 1040 -1170 1040 -930 {}
N 1040 -930 1040 -780 {}
N 1040 -780 1040 -580 {}
N 1040 -580 1140 -580 {}
N 1040 -930 1140 -930 {}
N 1040 -780 1140 -780 {}
N 240 -970 1140 -970 {}
N 1260 -950 1440 -950 {}
N 1260 -800 1340 -800 {}
N 1340 -800 1340 -910 {}
N 1340 -910 1440 -910 {}
N 1560 -930 1620 -930 {}
N 1620 -930 2900 -930 {}
N 1620 -930 1620 -860 {}
N 1620 -860 1100 -860 {}
N 1100 -860 1100 -820 {}
N 1100 -820 1140 -820 {}
N 280 -540 560 -540 {}
N 640 -540 1140 -540 {}
N 1260 -560 1460 -560 {}
N 1540 -560 2900 -560 {}
N 200 -200 1140 -200 {}
N 120 -160 1140 -160 {}
N 160 -120 1140 -120 {}
N 2740 -1580 2740 -440 {}
N 2740 -440 1080 -440 {}
N 1080 -440 1080 -240 {}
N 1080 -240 1140 -240 {}
N 1260 -180 1700 -180 {}
N 1700 -180 1700 -220 {}
N 1700 -220 1840 -220 {}
N 1700 -180 1700 -120 {}
N 1700 -120 2900 -120 {}
N 1600 -1400 1600 -300 {}
N 1600 -300 1840 -300 {}
N 1640 -1170 1640 -260 {}
N 1640 -260 1840 -260 {}
N 1960 -260 2900 -260 {}
C {devices/ipin.sym} 40 -1880 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} 40 -1920 0 0 {name=p2 lab=EN}
C {devices/ipin.sym} 40 -1960 0 0 {name=p3 lab=WE}
C {devices/ipin.sym} 40 -2000 0 0 {name=p4 lab=RWL}
C {devices/ipin.sym} 40 -2040 0 0 {name=p5 lab=SAE}
C {devices/opin.sym} 2900 -1740 0 0 {name=p6 lab=PCH_B}
C {devices/opin.sym} 2900 -1400 0 0 {name=p7 lab=WLEN}
C {devices/opin.sym} 2900 -1170 0 0 {name=p8 lab=RWLEN}
C {devices/opin.sym} 2900 -560 0 0 {name=p9 lab=RPCH_B}
C {devices/opin.sym} 2900 -120 0 0 {name=p10 lab=WDEN}
C {devices/opin.sym} 2900 -930 0 0 {name=p11 lab=ARM}
C {devices/opin.sym} 2900 -260 0 0 {name=p14 lab=IDLE}
C {devices/iopin.sym} 2900 -2100 0 0 {name=p12 lab=VDD}
C {devices/iopin.sym} 2900 -2060 0 0 {name=p13 lab=VSS}
C {sky130_stdcells/and2_1.sym} 600 -1400 0 0 {name=xaccess VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/and2b_1.sym} 600 -1150 0 0 {name=xread VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/and2_1.sym} 900 -1170 0 0 {name=xreadclk VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/nand2_1.sym} 1200 -1420 0 0 {name=xwlenreq VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/nand2_1.sym} 1200 -1190 0 0 {name=xrwlenreq VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/nor2_2.sym} 1500 -1400 0 0 {name=xwlenend VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/nor2_2.sym} 1500 -1170 0 0 {name=xrwlenend VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/or2_1.sym} 1900 -1720 0 0 {name=xactive VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/buf_1.sym} 2160 -1700 0 0 {name=xhold VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/a211oi_2.sym} 2420 -1740 0 0 {name=xpch VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_4.sym} 2640 -1740 0 0 {name=xpchbuf VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/and2_1.sym} 1200 -560 0 0 {name=xrpch VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} 600 -540 0 0 {name=xsae VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/buf_2.sym} 1500 -560 0 0 {name=xrpchbuf VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/nand2_1.sym} 1200 -950 0 0 {name=xarmset VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/nand2_1.sym} 1200 -800 0 0 {name=xarmhold VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/nand2_2.sym} 1500 -930 0 0 {name=xarm VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/and4_4.sym} 1200 -180 0 0 {name=xwden VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/nor3_4.sym} 1900 -260 0 0 {name=xidle VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
