v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {A0 inverter pull-up, twice the NMOS} 300 -760 0 0 0.2 0.2 {}
T {A0 inverter, drives four pass gates only} 300 -380 0 0 0.2 0.2 {}
T {read pass 1.0/0.15, passes levels near VDD} 640 -800 0 0 0.2 0.2 {}
T {write pass 1.0/0.15, pulls BL low for a write} 640 -320 0 0 0.2 0.2 {}
T {read pass, matches MR0} 1040 -800 0 0 0.2 0.2 {}
T {write pass, matches MW0} 1040 -320 0 0 0.2 0.2 {}
T {read pass, as column 0} 1440 -800 0 0 0.2 0.2 {}
T {write pass, as column 0} 1440 -320 0 0 0.2 0.2 {}
T {read pass, as column 0} 1840 -800 0 0 0.2 0.2 {}
T {write pass, as column 0} 1840 -320 0 0 0.2 0.2 {}
N 40 -580 200 -580 {}
N 200 -700 200 -580 {}
N 200 -580 200 -420 {}
N 240 -670 240 -520 {}
N 240 -520 240 -450 {}
N 240 -730 240 -1000 {}
N 240 -700 280 -700 {}
N 280 -700 280 -1000 {}
N 240 -390 240 -100 {}
N 240 -420 280 -420 {}
N 280 -420 280 -100 {}
N 570 -880 570 -740 {}
N 570 -740 570 -360 {}
N 630 -740 630 -360 {}
N 630 -360 630 -240 {}
N 600 -740 600 -1000 {}
N 600 -360 600 -100 {}
N 970 -880 970 -740 {}
N 970 -740 970 -360 {}
N 1030 -740 1030 -360 {}
N 1030 -360 1030 -200 {}
N 1000 -740 1000 -1000 {}
N 1000 -360 1000 -100 {}
N 1370 -880 1370 -740 {}
N 1370 -740 1370 -360 {}
N 1430 -740 1430 -360 {}
N 1430 -360 1430 -240 {}
N 1400 -740 1400 -1000 {}
N 1400 -360 1400 -100 {}
N 1770 -880 1770 -740 {}
N 1770 -740 1770 -360 {}
N 1830 -740 1830 -360 {}
N 1830 -360 1830 -200 {}
N 1800 -740 1800 -1000 {}
N 1800 -360 1800 -100 {}
N 200 -580 600 -580 {}
N 600 -580 1000 -580 {}
N 1000 -580 1160 -580 {}
N 1160 -580 1240 -520 {}
N 1240 -520 1400 -520 {}
N 1400 -520 1800 -520 {}
N 240 -520 600 -520 {}
N 600 -520 1000 -520 {}
N 1000 -520 1160 -520 {}
N 1160 -520 1240 -580 {}
N 1240 -580 1400 -580 {}
N 1400 -580 1800 -580 {}
N 600 -700 600 -580 {}
N 600 -400 600 -520 {}
N 1000 -700 1000 -580 {}
N 1000 -400 1000 -520 {}
N 1400 -700 1400 -580 {}
N 1400 -400 1400 -520 {}
N 1800 -700 1800 -580 {}
N 1800 -400 1800 -520 {}
N 630 -240 1430 -240 {}
N 1430 -240 2100 -240 {}
N 1030 -200 1830 -200 {}
N 1830 -200 2100 -200 {}
N 240 -1000 280 -1000 {}
N 280 -1000 600 -1000 {}
N 600 -1000 1000 -1000 {}
N 1000 -1000 1400 -1000 {}
N 1400 -1000 1800 -1000 {}
N 1800 -1000 2000 -1000 {}
N 240 -100 280 -100 {}
N 280 -100 600 -100 {}
N 600 -100 1000 -100 {}
N 1000 -100 1400 -100 {}
N 1400 -100 1800 -100 {}
N 1800 -100 2000 -100 {}
N 2000 -1040 2000 -1000 {}
N 2000 -60 2000 -100 {}
C {devices/iopin.sym} 570 -880 3 0 {name=p1 lab=BL0}
C {devices/iopin.sym} 970 -880 3 0 {name=p2 lab=BLB0}
C {devices/iopin.sym} 1370 -880 3 0 {name=p3 lab=BL1}
C {devices/iopin.sym} 1770 -880 3 0 {name=p4 lab=BLB1}
C {devices/iopin.sym} 2100 -240 0 0 {name=p5 lab=DL}
C {devices/iopin.sym} 2100 -200 0 0 {name=p6 lab=DLB}
C {devices/ipin.sym} 40 -580 0 0 {name=p7 lab=A0}
C {devices/iopin.sym} 2000 -1040 3 0 {name=p8 lab=VDD}
C {devices/iopin.sym} 2000 -60 1 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 -420 0 0 {name=MAN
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
C {sky130_fd_pr/pfet_01v8.sym} 220 -700 0 0 {name=MAP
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
C {sky130_fd_pr/pfet_01v8.sym} 600 -720 3 0 {name=MR0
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
C {sky130_fd_pr/nfet_01v8.sym} 600 -380 1 0 {name=MW0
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -720 3 0 {name=MRB0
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 -380 1 0 {name=MWB0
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -720 3 0 {name=MR1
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
C {sky130_fd_pr/nfet_01v8.sym} 1400 -380 1 0 {name=MW1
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -720 3 0 {name=MRB1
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
C {sky130_fd_pr/nfet_01v8.sym} 1800 -380 1 0 {name=MWB1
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
model=nfet_01v8
spiceprefix=X
}
