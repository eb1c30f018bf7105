v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {two in series, both inputs predecoded} 380 -740 0 0 0.2 0.2 {}
T {two in series, both inputs predecoded} 380 -600 0 0 0.2 0.2 {}
T {minimum, holds Y low on 15 rows} 340 -420 0 0 0.2 0.2 {}
T {minimum, holds Y low on 15 rows} 600 -400 0 0 0.2 0.2 {}
N 320 -730 320 -820 {}
N 320 -670 320 -590 {}
N 320 -700 360 -700 {}
N 360 -700 360 -820 {}
N 320 -560 360 -560 {}
N 360 -560 360 -700 {}
N 320 -530 320 -440 {}
N 320 -440 320 -390 {}
N 320 -440 540 -440 {}
N 540 -440 540 -390 {}
N 540 -440 820 -440 {}
N 320 -330 320 -300 {}
N 320 -300 320 -180 {}
N 320 -360 360 -360 {}
N 360 -360 360 -300 {}
N 360 -300 320 -300 {}
N 540 -330 540 -300 {}
N 540 -300 540 -180 {}
N 540 -360 580 -360 {}
N 580 -360 580 -300 {}
N 580 -300 540 -300 {}
N 40 -700 240 -700 {}
N 240 -700 280 -700 {}
N 240 -700 240 -360 {}
N 240 -360 280 -360 {}
N 40 -560 160 -560 {}
N 160 -560 280 -560 {}
N 160 -560 160 -260 {}
N 160 -260 460 -260 {}
N 460 -260 460 -360 {}
N 460 -360 500 -360 {}
N 320 -820 360 -820 {}
N 360 -820 420 -820 {}
N 420 -820 420 -860 {}
N 320 -180 420 -180 {}
N 420 -180 540 -180 {}
N 420 -180 420 -140 {}
C {devices/ipin.sym} 40 -700 0 0 {name=p1 lab=PA_B}
C {devices/ipin.sym} 40 -560 0 0 {name=p2 lab=PB_B}
C {devices/opin.sym} 820 -440 0 0 {name=p4 lab=Y}
C {devices/iopin.sym} 420 -860 3 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 420 -140 1 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -700 0 0 {name=MPA
L=0.15
W=1.26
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
C {sky130_fd_pr/pfet_01v8.sym} 300 -560 0 0 {name=MPB
L=0.15
W=1.26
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
C {sky130_fd_pr/nfet_01v8.sym} 300 -360 0 0 {name=MNA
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
C {sky130_fd_pr/nfet_01v8.sym} 520 -360 0 0 {name=MNB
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
