v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {MN1 0.42/0.15: minimum on RWLEN, which also starts the replica wordline} 240 240 0 0 0.15 0.15 {}
T {MP1 0.84/0.15: IDLE rises after CLK falls, untimed} 440 270 0 0 0.15 0.15 {}
T {MP2 0.84/0.15: as MP1} 640 300 0 0 0.15 0.15 {}
T {MN2 0.42/0.15: minimum on ARM} 840 330 0 0 0.15 0.15 {}
T {IDLE is low from RWLEN until ARM falls with CLK} 100 -380 0 0 0.25 0.25 {}
T {one gate enables the four wordline end cells} 100 -350 0 0 0.25 0.25 {}
N 280 0 280 -100 {}
N 480 0 480 -100 {}
N 100 -100 280 -100 {}
N 280 -100 480 -100 {}
N 320 -30 320 -130 {}
N 720 30 720 100 {}
N 920 -30 920 -130 {}
N 1140 -130 1140 100 {}
N 320 -130 920 -130 {}
N 920 -130 1140 -130 {}
N 1140 -130 1700 -130 {}
N 720 100 1140 100 {}
N 320 30 320 200 {}
N 920 30 920 200 {}
N 520 -30 520 -260 {}
N 520 30 520 130 {}
N 720 -30 720 -160 {}
N 1180 -160 1180 130 {}
N 720 -160 1180 -160 {}
N 520 130 1180 130 {}
N 680 0 680 -190 {}
N 880 0 880 -190 {}
N 100 -190 680 -190 {}
N 680 -190 880 -190 {}
N 320 0 360 0 {}
N 360 0 360 200 {}
N 520 0 560 0 {}
N 560 0 560 -260 {}
N 720 0 760 0 {}
N 760 0 760 -260 {}
N 920 0 960 0 {}
N 960 0 960 200 {}
N 60 -260 520 -260 {}
N 520 -260 560 -260 {}
N 560 -260 760 -260 {}
N 760 -260 1600 -260 {}
N 60 200 320 200 {}
N 320 200 360 200 {}
N 360 200 920 200 {}
N 920 200 960 200 {}
N 960 200 1600 200 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN1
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
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MP1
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
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MP2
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
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MN2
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
C {devices/ipin.sym} 100 -100 0 0 {name=p0 lab=RWLEN}
C {devices/ipin.sym} 100 -190 0 0 {name=p1 lab=ARM}
C {devices/opin.sym} 1700 -130 0 0 {name=p20 lab=IDLE}
C {devices/iopin.sym} 60 -260 0 0 {name=p21 lab=VDD}
C {devices/iopin.sym} 60 200 0 0 {name=p22 lab=VSS}
