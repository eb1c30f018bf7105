v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {MN1 0.42/0.15: minimum on RWLEN, which also starts the replica wordline} 370 -150 0 0 0.15 0.15 {}
T {MP1 0.84/0.15: IDLE rises after CLK falls, untimed} 370 -450 0 0 0.15 0.15 {}
T {MP2 0.84/0.15: as MP1} 370 -330 0 0 0.15 0.15 {}
T {MN2 0.42/0.15: minimum on ARM} 830 -150 0 0 0.15 0.15 {}
T {IDLE is low from RWLEN until ARM falls with CLK} 100 -680 0 0 0.25 0.25 {}
T {one gate enables the four wordline end cells} 100 -650 0 0 0.25 0.25 {}
N 320 -560 320 -480 {}
N 320 -480 320 -470 {}
N 320 -440 360 -440 {}
N 360 -480 360 -440 {}
N 320 -480 360 -480 {}
N 320 -320 360 -320 {}
N 360 -440 360 -320 {}
N 320 -410 320 -350 {}
N 320 -290 320 -230 {}
N 320 -230 760 -230 {}
N 760 -230 1300 -230 {}
N 320 -230 320 -170 {}
N 760 -230 760 -170 {}
N 320 -110 320 0 {}
N 320 -140 360 -140 {}
N 360 -140 360 0 {}
N 760 -110 760 0 {}
N 760 -140 800 -140 {}
N 800 -140 800 0 {}
N 100 -440 240 -440 {}
N 240 -440 280 -440 {}
N 240 -440 240 -140 {}
N 240 -140 280 -140 {}
N 100 -320 200 -320 {}
N 200 -320 280 -320 {}
N 200 -320 200 -60 {}
N 200 -60 700 -60 {}
N 700 -140 700 -60 {}
N 700 -140 720 -140 {}
N 60 -560 320 -560 {}
N 320 -560 1000 -560 {}
N 60 0 320 0 {}
N 320 0 360 0 {}
N 360 0 760 0 {}
N 760 0 800 0 {}
N 800 0 1000 0 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -140 0 0 {name=MN1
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
C {sky130_fd_pr/pfet_01v8.sym} 300 -440 0 0 {name=MP1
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
C {sky130_fd_pr/pfet_01v8.sym} 300 -320 0 0 {name=MP2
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
C {sky130_fd_pr/nfet_01v8.sym} 740 -140 0 0 {name=MN2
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
C {devices/ipin.sym} 100 -440 0 0 {name=p0 lab=RWLEN}
C {devices/ipin.sym} 100 -320 0 0 {name=p1 lab=ARM}
C {devices/opin.sym} 1300 -230 0 0 {name=p20 lab=IDLE}
C {devices/iopin.sym} 60 -560 0 0 {name=p21 lab=VDD}
C {devices/iopin.sym} 60 0 0 0 {name=p22 lab=VSS}
