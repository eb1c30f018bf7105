v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {first stage PMOS 2.0, turns the output NMOS on fast to end a short read pulse} 30 -700 0 0 0.2 0.2 {}
T {first stage, strong fall starts the wordline} 30 -320 0 0 0.2 0.2 {}
T {output PMOS 1.5, slow enough that END cuts the pulse at a small bitline swing} 680 -660 0 0 0.2 0.2 {}
T {output NMOS 2.4, drops the far wordline cleanly after a short pulse} 680 -340 0 0 0.2 0.2 {}
N 280 -620 260 -620 {}
N 260 -620 260 -500 {}
N 260 -500 260 -380 {}
N 260 -380 280 -380 {}
N 320 -590 320 -500 {}
N 320 -500 320 -410 {}
N 320 -650 320 -680 {}
N 320 -680 320 -820 {}
N 320 -620 360 -620 {}
N 360 -620 360 -680 {}
N 360 -680 320 -680 {}
N 320 -350 320 -320 {}
N 320 -320 320 -180 {}
N 320 -380 360 -380 {}
N 360 -380 360 -320 {}
N 360 -320 320 -320 {}
N 580 -620 560 -620 {}
N 560 -620 560 -500 {}
N 560 -500 560 -380 {}
N 560 -380 580 -380 {}
N 620 -590 620 -500 {}
N 620 -500 620 -410 {}
N 620 -650 620 -680 {}
N 620 -680 620 -820 {}
N 620 -620 660 -620 {}
N 660 -620 660 -680 {}
N 660 -680 620 -680 {}
N 620 -350 620 -320 {}
N 620 -320 620 -180 {}
N 620 -380 660 -380 {}
N 660 -380 660 -320 {}
N 660 -320 620 -320 {}
N 40 -500 260 -500 {}
N 320 -500 560 -500 {}
N 620 -500 900 -500 {}
N 320 -820 480 -820 {}
N 480 -820 620 -820 {}
N 480 -860 480 -820 {}
N 320 -180 480 -180 {}
N 480 -180 620 -180 {}
N 480 -140 480 -180 {}
C {devices/ipin.sym} 40 -500 0 0 {name=p1 lab=IN}
C {devices/opin.sym} 900 -500 0 0 {name=p2 lab=WL}
C {devices/iopin.sym} 480 -860 3 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 480 -140 1 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -620 0 0 {name=MP1
L=0.15
W=2.0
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
C {sky130_fd_pr/nfet_01v8.sym} 300 -380 0 0 {name=MN1
L=0.15
W=0.6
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
C {sky130_fd_pr/pfet_01v8.sym} 600 -620 0 0 {name=MP2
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 600 -380 0 0 {name=MN2
L=0.15
W=2.4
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
