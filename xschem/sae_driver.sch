v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {detector, 2.7 um2 of gate with MDP at L 0.3 for a trip sigma near 4 mV} 365 -450 0 0 0.2 0.2 {}
T {detector, most of the area here so the gate is light above the trip} 231 -640 0 0 0.2 0.2 {}
T {set NAND, wide stack for a fast SET_B fall} 1435 -450 0 0 0.2 0.2 {}
T {set NAND, wide stack for a fast SET_B fall} 1435 -290 0 0 0.2 0.2 {}
T {set NAND pull-up, restores SET_B only} 891 -640 0 0 0.2 0.2 {}
T {set NAND pull-up, restores SET_B only} 1291 -640 0 0 0.2 0.2 {}
T {latch NAND pull-down, clears FIRE after ARM falls} 2335 -450 0 0 0.2 0.2 {}
T {latch NAND pull-down, clears FIRE after ARM falls} 2335 -290 0 0 0.2 0.2 {}
T {latch NAND, wide pull-up for a fast FIRE rise} 1791 -640 0 0 0.2 0.2 {}
T {latch NAND, only holds FIRE high while set} 2191 -640 0 0 0.2 0.2 {}
T {feedback NAND, ARM low clears the latch} 3235 -450 0 0 0.2 0.2 {}
T {feedback NAND, ARM low clears the latch} 3235 -290 0 0 0.2 0.2 {}
T {feedback NAND, ARM low clears the latch} 2691 -640 0 0 0.2 0.2 {}
T {feedback NAND, ARM low clears the latch} 3091 -640 0 0 0.2 0.2 {}
T {buffer stage 1.5, skewed for a fast SAE_B fall into the output's 7 um of gate} 3785 -450 0 0 0.2 0.2 {}
T {buffer stage pull-up, reset only} 3651 -640 0 0 0.2 0.2 {}
T {output pull-down, reset only} 4265 -450 0 0 0.2 0.2 {}
T {output pull-up 6, lighter SAE_B; SAE about 20 ps later at tt, which the access budget holds} 4131 -640 0 0 0.2 0.2 {}
N 0 -560 140 -560 {}
N 180 -680 140 -680 {}
N 140 -680 140 -560 {}
N 140 -560 140 -440 {}
N 140 -440 180 -440 {}
N 220 -650 220 -560 {}
N 220 -560 220 -470 {}
N 220 -560 740 -560 {}
N 220 -710 220 -800 {}
N 220 -680 330 -680 {}
N 330 -680 330 -800 {}
N 220 -410 220 -80 {}
N 220 -440 350 -440 {}
N 350 -440 350 -80 {}
N 740 -560 740 -900 {}
N 740 -900 4600 -900 {}
N 740 -560 800 -560 {}
N 840 -680 800 -680 {}
N 800 -680 800 -560 {}
N 800 -560 800 -440 {}
N 800 -440 1240 -440 {}
N 1240 -680 1210 -680 {}
N 1210 -680 1210 -280 {}
N 1210 -280 1240 -280 {}
N 1210 -280 1210 -20 {}
N 880 -650 880 -560 {}
N 880 -560 1280 -560 {}
N 1280 -650 1280 -560 {}
N 1280 -560 1280 -470 {}
N 1280 -410 1280 -310 {}
N 1280 -250 1280 -80 {}
N 880 -710 880 -800 {}
N 1280 -710 1280 -800 {}
N 880 -680 990 -680 {}
N 990 -680 990 -800 {}
N 1280 -680 1390 -680 {}
N 1390 -680 1390 -800 {}
N 1280 -440 1420 -440 {}
N 1420 -440 1420 -280 {}
N 1280 -280 1420 -280 {}
N 1420 -280 1420 -80 {}
N 1280 -560 1700 -560 {}
N 1740 -680 1700 -680 {}
N 1700 -680 1700 -560 {}
N 1700 -560 1700 -440 {}
N 1700 -440 2140 -440 {}
N 2140 -680 2110 -680 {}
N 2110 -680 2110 -280 {}
N 2110 -280 2140 -280 {}
N 2110 -280 2110 -50 {}
N 1780 -650 1780 -560 {}
N 1780 -560 2180 -560 {}
N 2180 -650 2180 -560 {}
N 2180 -560 2180 -470 {}
N 2180 -410 2180 -310 {}
N 2180 -250 2180 -80 {}
N 1780 -710 1780 -800 {}
N 2180 -710 2180 -800 {}
N 1780 -680 1890 -680 {}
N 1890 -680 1890 -800 {}
N 2180 -680 2290 -680 {}
N 2290 -680 2290 -800 {}
N 2180 -440 2320 -440 {}
N 2320 -440 2320 -280 {}
N 2180 -280 2320 -280 {}
N 2320 -280 2320 -80 {}
N 2180 -560 2560 -560 {}
N 2560 -560 2600 -560 {}
N 2560 -560 2560 -860 {}
N 2640 -680 2600 -680 {}
N 2600 -680 2600 -560 {}
N 2600 -560 2600 -440 {}
N 2600 -440 3040 -440 {}
N 3040 -680 3010 -680 {}
N 3010 -680 3010 -280 {}
N 3010 -280 3040 -280 {}
N 3010 -280 3010 -20 {}
N 2680 -650 2680 -560 {}
N 2680 -560 3080 -560 {}
N 3080 -650 3080 -560 {}
N 3080 -560 3080 -470 {}
N 3080 -410 3080 -310 {}
N 3080 -250 3080 -80 {}
N 2680 -710 2680 -800 {}
N 3080 -710 3080 -800 {}
N 2680 -680 2790 -680 {}
N 2790 -680 2790 -800 {}
N 3080 -680 3190 -680 {}
N 3190 -680 3190 -800 {}
N 3080 -440 3220 -440 {}
N 3220 -440 3220 -280 {}
N 3080 -280 3220 -280 {}
N 3220 -280 3220 -80 {}
N 3080 -560 3460 -560 {}
N 3460 -560 3460 -50 {}
N 3460 -50 2110 -50 {}
N 0 -20 1210 -20 {}
N 1210 -20 3010 -20 {}
N 2560 -860 3560 -860 {}
N 3560 -860 3560 -680 {}
N 3600 -680 3560 -680 {}
N 3560 -680 3560 -440 {}
N 3560 -440 3600 -440 {}
N 3640 -650 3640 -560 {}
N 3640 -560 3640 -470 {}
N 3640 -560 4040 -560 {}
N 3640 -710 3640 -800 {}
N 3640 -680 3750 -680 {}
N 3750 -680 3750 -800 {}
N 3640 -410 3640 -80 {}
N 3640 -440 3770 -440 {}
N 3770 -440 3770 -80 {}
N 4080 -680 4040 -680 {}
N 4040 -680 4040 -560 {}
N 4040 -560 4040 -440 {}
N 4040 -440 4080 -440 {}
N 4120 -650 4120 -560 {}
N 4120 -560 4120 -470 {}
N 4120 -560 4600 -560 {}
N 4120 -710 4120 -800 {}
N 4120 -680 4230 -680 {}
N 4230 -680 4230 -800 {}
N 4120 -410 4120 -80 {}
N 4120 -440 4250 -440 {}
N 4250 -440 4250 -80 {}
N 220 -800 250 -800 {}
N 250 -800 330 -800 {}
N 330 -800 880 -800 {}
N 880 -800 990 -800 {}
N 990 -800 1280 -800 {}
N 1280 -800 1390 -800 {}
N 1390 -800 1780 -800 {}
N 1780 -800 1890 -800 {}
N 1890 -800 2180 -800 {}
N 2180 -800 2290 -800 {}
N 2290 -800 2680 -800 {}
N 2680 -800 2790 -800 {}
N 2790 -800 3080 -800 {}
N 3080 -800 3190 -800 {}
N 3190 -800 3640 -800 {}
N 3640 -800 3750 -800 {}
N 3750 -800 4120 -800 {}
N 4120 -800 4230 -800 {}
N 250 -800 250 -840 {}
N 220 -80 350 -80 {}
N 350 -80 1280 -80 {}
N 1280 -80 1420 -80 {}
N 1420 -80 2180 -80 {}
N 2180 -80 2320 -80 {}
N 2320 -80 3080 -80 {}
N 3080 -80 3220 -80 {}
N 3220 -80 3640 -80 {}
N 3640 -80 3770 -80 {}
N 3770 -80 4120 -80 {}
N 4120 -80 4250 -80 {}
N 4250 -80 4400 -80 {}
N 4400 -80 4400 -40 {}
C {devices/ipin.sym} 0 -560 0 0 {name=p1 lab=RBLM}
C {devices/ipin.sym} 0 -20 0 0 {name=p2 lab=ARM}
C {devices/opin.sym} 4600 -560 0 0 {name=p3 lab=SAE}
C {devices/opin.sym} 4600 -900 0 0 {name=p4 lab=DET}
C {devices/iopin.sym} 250 -840 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 4400 -40 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -440 0 0 {name=MDN
L=0.3
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 200 -680 0 0 {name=MDP
L=0.3
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -440 0 0 {name=MSA
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -280 0 0 {name=MSB
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 860 -680 0 0 {name=MSC
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -680 0 0 {name=MSD
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -440 0 0 {name=MLA
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -280 0 0 {name=MLB
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -680 0 0 {name=MLC
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2160 -680 0 0 {name=MLD
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3060 -440 0 0 {name=MHA
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3060 -280 0 0 {name=MHB
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2660 -680 0 0 {name=MHC
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3060 -680 0 0 {name=MHD
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3620 -440 0 0 {name=MBN
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3620 -680 0 0 {name=MBP
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4100 -440 0 0 {name=MON
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 4100 -680 0 0 {name=MOP
L=0.15
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
