v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {select inverter, static, so near minimum} 310 -610 0 1 0.2 0.2 {}
T {select inverter, minimum size, static} 310 -125 0 1 0.2 0.2 {}
T {switch PMOS, RC near 40 ps keeps the unit in step with the line} 680 -475 0 0 0.2 0.2 {}
T {switch NMOS, two fingers halve the drain an off unit leaves on LINE} 680 -235 0 0 0.2 0.2 {}
T {about 28 fF, one unit per line gives a step near 75 ps at tt} 1075 -270 0 0 0.2 0.2 {}
N 40 -320 240 -320 {}
N 280 -520 240 -520 {}
N 240 -520 240 -320 {}
N 240 -320 240 -180 {}
N 240 -180 280 -180 {}
N 240 -320 600 -320 {}
N 600 -260 600 -320 {}
N 320 -490 320 -380 {}
N 320 -380 320 -210 {}
N 320 -380 600 -380 {}
N 600 -440 600 -380 {}
N 570 -480 540 -480 {}
N 540 -480 540 -220 {}
N 540 -220 570 -220 {}
N 540 -480 540 -560 {}
N 630 -480 660 -480 {}
N 660 -480 660 -350 {}
N 660 -350 660 -220 {}
N 660 -220 630 -220 {}
N 660 -350 1060 -350 {}
N 1060 -290 1060 -40 {}
N 320 -550 320 -680 {}
N 320 -520 420 -520 {}
N 420 -520 420 -680 {}
N 600 -480 600 -680 {}
N 320 -680 420 -680 {}
N 420 -680 460 -680 {}
N 460 -680 600 -680 {}
N 460 -680 460 -720 {}
N 320 -150 320 -40 {}
N 320 -180 440 -180 {}
N 440 -180 440 -40 {}
N 600 -220 600 -40 {}
N 320 -40 440 -40 {}
N 440 -40 520 -40 {}
N 520 -40 600 -40 {}
N 600 -40 1060 -40 {}
N 520 -40 520 0 {}
C {devices/iopin.sym} 540 -560 0 1 {name=p1 lab=LINE}
C {devices/ipin.sym} 40 -320 0 0 {name=p2 lab=TRIM}
C {devices/iopin.sym} 460 -720 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 520 0 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -180 0 0 {name=MIN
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
C {sky130_fd_pr/pfet_01v8.sym} 300 -520 0 0 {name=MIP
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
C {sky130_fd_pr/nfet_01v8.sym} 600 -240 3 1 {name=MSN
L=0.15
W=1.5
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 600 -460 1 1 {name=MSP
L=0.15
W=3
nf=2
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 -320 0 0 {name=CU W=3.6 L=3.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
