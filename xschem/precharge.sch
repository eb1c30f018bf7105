v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {precharge 1.0/0.15, restores a write's full swing within the low phase at ss} 35 -300 0 1 0.2 0.2 {}
T {precharge 1.0/0.15, same as the BL side} 565 -300 0 0 0.2 0.2 {}
T {equalizer 0.42/0.15, only evens out the last few tens of mV} 340 -120 0 0 0.2 0.2 {}
N 280 -440 330 -440 {}
N 330 -440 400 -440 {}
N 400 -440 470 -440 {}
N 470 -440 520 -440 {}
N 400 -480 400 -440 {}
N 280 -370 280 -440 {}
N 520 -370 520 -440 {}
N 280 -340 330 -340 {}
N 330 -340 330 -440 {}
N 520 -340 470 -340 {}
N 470 -340 470 -440 {}
N 400 -220 400 -440 {}
N 280 -310 280 -220 {}
N 280 -220 280 -60 {}
N 370 -220 280 -220 {}
N 520 -310 520 -220 {}
N 520 -220 520 -60 {}
N 430 -220 520 -220 {}
N 40 -340 140 -340 {}
N 140 -340 240 -340 {}
N 140 -340 140 -140 {}
N 140 -140 400 -140 {}
N 400 -140 660 -140 {}
N 660 -140 660 -340 {}
N 660 -340 560 -340 {}
N 400 -180 400 -140 {}
C {devices/iopin.sym} 280 -60 1 0 {name=p1 lab=BL}
C {devices/iopin.sym} 520 -60 1 0 {name=p2 lab=BLB}
C {devices/ipin.sym} 40 -340 0 0 {name=p3 lab=PCH_B}
C {devices/iopin.sym} 400 -480 0 0 {name=p4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 -340 0 0 {name=MPL
L=0.15
W=1.0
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
C {sky130_fd_pr/pfet_01v8.sym} 540 -340 0 1 {name=MPR
L=0.15
W=1.0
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
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 1 1 {name=MEQ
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
