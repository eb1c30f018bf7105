v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {same access as bitcell so the replica tracks its read current} 135 -322 0 0 0.2 0.2 {}
T {bitcell pull-up, kept off for matching junctions} 469 -405 0 1 0.2 0.2 {}
T {bitcell pull-down, gate on VDD holds Q low} 469 -255 0 1 0.2 0.2 {}
T {bitcell pull-up, kept off for matching junctions} 771 -405 0 0 0.2 0.2 {}
T {bitcell pull-down, gate on VDD holds QB low} 771 -255 0 0 0.2 0.2 {}
T {same access as bitcell so the replica tracks its read current} 1105 -322 0 1 0.2 0.2 {}
N 0 -640 100 -640 {}
N 100 -640 1140 -640 {}
N 100 -640 100 -340 {}
N 1140 -640 1140 -340 {}
N 0 -300 70 -300 {}
N 130 -300 480 -300 {}
N 100 -300 100 -80 {}
N 480 -410 480 -300 {}
N 480 -300 480 -230 {}
N 520 -440 560 -440 {}
N 520 -200 560 -200 {}
N 560 -560 560 -440 {}
N 560 -440 560 -200 {}
N 720 -440 680 -440 {}
N 720 -200 680 -200 {}
N 680 -560 680 -440 {}
N 680 -440 680 -200 {}
N 760 -410 760 -300 {}
N 760 -300 760 -230 {}
N 760 -300 1110 -300 {}
N 1170 -300 1280 -300 {}
N 1140 -300 1140 -80 {}
N 480 -470 480 -560 {}
N 760 -470 760 -560 {}
N 480 -440 410 -440 {}
N 410 -440 410 -560 {}
N 760 -440 850 -440 {}
N 850 -440 850 -560 {}
N 410 -560 480 -560 {}
N 480 -560 560 -560 {}
N 560 -560 620 -560 {}
N 620 -560 680 -560 {}
N 680 -560 760 -560 {}
N 760 -560 850 -560 {}
N 620 -560 620 -600 {}
N 480 -170 480 -80 {}
N 760 -170 760 -80 {}
N 480 -200 330 -200 {}
N 330 -200 330 -80 {}
N 760 -200 910 -200 {}
N 910 -200 910 -80 {}
N 100 -80 330 -80 {}
N 330 -80 480 -80 {}
N 480 -80 620 -80 {}
N 620 -80 760 -80 {}
N 760 -80 910 -80 {}
N 910 -80 1140 -80 {}
N 620 -80 620 -40 {}
C {devices/iopin.sym} 0 -300 0 1 {name=p1 lab=RBL}
C {devices/iopin.sym} 1280 -300 0 0 {name=p2 lab=RBLB}
C {devices/ipin.sym} 0 -640 0 0 {name=p3 lab=RWL}
C {devices/iopin.sym} 620 -600 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 620 -40 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -320 3 1 {name=MAL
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
C {sky130_fd_pr/nfet_01v8.sym} 1140 -320 1 0 {name=MAR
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
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 1 {name=MDL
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
C {sky130_fd_pr/nfet_01v8.sym} 740 -200 0 0 {name=MDR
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
C {sky130_fd_pr/pfet_01v8.sym} 500 -440 0 1 {name=MUL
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
C {sky130_fd_pr/pfet_01v8.sym} 740 -440 0 0 {name=MUR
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
