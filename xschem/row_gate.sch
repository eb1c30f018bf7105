v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {three in series, wider to keep the rise of Y} 380 -800 0 0 0.2 0.2 {}
T {three in series, wider to keep the rise of Y} 380 -680 0 0 0.2 0.2 {}
T {END next to Y, so its fall skips the stack; light, END toggles 16 rows} 380 -560 0 0 0.2 0.2 {}
T {minimum, holds Y low on 15 rows} 340 -420 0 0 0.2 0.2 {}
T {minimum, holds Y low on 15 rows} 560 -400 0 0 0.2 0.2 {}
T {minimum, ends a read's wordline} 780 -420 0 0 0.2 0.2 {}
N 320 -790 320 -820 {}
N 320 -730 320 -670 {}
N 320 -610 320 -550 {}
N 320 -490 320 -440 {}
N 320 -440 320 -390 {}
N 320 -440 540 -440 {}
N 540 -440 540 -390 {}
N 540 -440 760 -440 {}
N 760 -440 760 -390 {}
N 760 -440 960 -440 {}
N 320 -760 360 -760 {}
N 320 -640 360 -640 {}
N 320 -520 360 -520 {}
N 360 -520 360 -640 {}
N 360 -640 360 -760 {}
N 360 -760 360 -820 {}
N 320 -820 360 -820 {}
N 360 -820 420 -820 {}
N 420 -820 420 -860 {}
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
N 760 -330 760 -300 {}
N 760 -300 760 -180 {}
N 760 -360 800 -360 {}
N 800 -360 800 -300 {}
N 800 -300 760 -300 {}
N 320 -180 420 -180 {}
N 420 -180 540 -180 {}
N 540 -180 760 -180 {}
N 420 -180 420 -140 {}
N 40 -760 240 -760 {}
N 240 -760 280 -760 {}
N 240 -760 240 -360 {}
N 240 -360 280 -360 {}
N 40 -640 160 -640 {}
N 160 -640 280 -640 {}
N 160 -640 160 -260 {}
N 160 -260 460 -260 {}
N 460 -260 460 -360 {}
N 460 -360 500 -360 {}
N 40 -520 100 -520 {}
N 100 -520 280 -520 {}
N 100 -520 100 -220 {}
N 100 -220 680 -220 {}
N 680 -220 680 -360 {}
N 680 -360 720 -360 {}
C {devices/ipin.sym} 40 -760 0 0 {name=p1 lab=PA_B}
C {devices/ipin.sym} 40 -640 0 0 {name=p2 lab=PB_B}
C {devices/ipin.sym} 40 -520 0 0 {name=p3 lab=END}
C {devices/opin.sym} 960 -440 0 0 {name=p4 lab=Y}
C {devices/iopin.sym} 420 -860 3 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 420 -140 1 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -760 0 0 {name=MPA
L=0.15
W=1.68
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
C {sky130_fd_pr/pfet_01v8.sym} 300 -640 0 0 {name=MPB
L=0.15
W=1.68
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
C {sky130_fd_pr/pfet_01v8.sym} 300 -520 0 0 {name=MPE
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
C {sky130_fd_pr/nfet_01v8.sym} 740 -360 0 0 {name=MNE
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
model=nfet_01v8
spiceprefix=X
}
