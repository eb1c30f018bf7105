v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {data inverter pull-up} 320 -640 0 0 0.2 0.2 {}
T {data inverter, one gate load} 320 -380 0 0 0.2 0.2 {}
T {enable 1.5/0.15 on the line side, so data edges stay off DL} 760 -740 0 0 0.2 0.2 {}
T {data 1.5/0.15, stack beats the cell pull-up} 760 -540 0 0 0.2 0.2 {}
T {enable, matches MEL} 1320 -740 0 0 0.2 0.2 {}
T {data, matches MDL} 1320 -540 0 0 0.2 0.2 {}
N 40 -460 140 -460 {}
N 140 -460 220 -460 {}
N 220 -600 220 -460 {}
N 220 -460 220 -400 {}
N 260 -570 260 -500 {}
N 260 -500 260 -430 {}
N 260 -880 260 -660 {}
N 260 -660 260 -630 {}
N 260 -600 300 -600 {}
N 300 -600 300 -660 {}
N 300 -660 260 -660 {}
N 260 -370 260 -340 {}
N 260 -340 260 -100 {}
N 260 -400 300 -400 {}
N 300 -400 300 -340 {}
N 300 -340 260 -340 {}
N 700 -670 700 -530 {}
N 700 -700 740 -700 {}
N 740 -700 740 -500 {}
N 740 -500 700 -500 {}
N 740 -500 740 -440 {}
N 740 -440 700 -440 {}
N 700 -470 700 -440 {}
N 700 -440 700 -100 {}
N 1260 -670 1260 -530 {}
N 1260 -700 1300 -700 {}
N 1300 -700 1300 -500 {}
N 1300 -500 1260 -500 {}
N 1300 -500 1300 -440 {}
N 1300 -440 1260 -440 {}
N 1260 -470 1260 -440 {}
N 1260 -440 1260 -100 {}
N 260 -500 660 -500 {}
N 140 -460 140 -200 {}
N 140 -200 1200 -200 {}
N 1200 -200 1200 -500 {}
N 1200 -500 1220 -500 {}
N 40 -760 620 -760 {}
N 620 -760 620 -700 {}
N 620 -700 660 -700 {}
N 620 -760 1180 -760 {}
N 1180 -760 1180 -700 {}
N 1180 -700 1220 -700 {}
N 700 -730 700 -880 {}
N 700 -880 1640 -880 {}
N 1260 -730 1260 -840 {}
N 1260 -840 1640 -840 {}
N 260 -100 700 -100 {}
N 700 -100 1260 -100 {}
N 1260 -100 1440 -100 {}
N 1440 -100 1440 -60 {}
C {devices/ipin.sym} 40 -460 0 0 {name=p1 lab=D}
C {devices/ipin.sym} 40 -760 0 0 {name=p2 lab=WDEN}
C {devices/iopin.sym} 1640 -880 0 0 {name=p3 lab=DL}
C {devices/iopin.sym} 1640 -840 0 0 {name=p4 lab=DLB}
C {devices/iopin.sym} 260 -880 3 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 1440 -60 1 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 -400 0 0 {name=MIN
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
C {sky130_fd_pr/pfet_01v8.sym} 240 -600 0 0 {name=MIP
L=0.15
W=0.84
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
C {sky130_fd_pr/nfet_01v8.sym} 680 -700 0 0 {name=MEL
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
C {sky130_fd_pr/nfet_01v8.sym} 680 -500 0 0 {name=MDL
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
C {sky130_fd_pr/nfet_01v8.sym} 1240 -700 0 0 {name=MELB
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
C {sky130_fd_pr/nfet_01v8.sym} 1240 -500 0 0 {name=MDLB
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
