v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {one access gate of a row, no DC path} 210 -665 0 0 0.2 0.2 {}
T {one access gate of a row, no DC path} 450 -665 0 0 0.2 0.2 {}
T {one access gate of a row, no DC path} 690 -665 0 0 0.2 0.2 {}
T {one access gate of a row, no DC path} 930 -665 0 0 0.2 0.2 {}
T {one access gate of a row, no DC path} 1170 -665 0 0 0.2 0.2 {}
T {one access gate of a row, no DC path} 1410 -665 0 0 0.2 0.2 {}
T {one access gate of a row, no DC path} 1650 -665 0 0 0.2 0.2 {}
T {one access gate of a row, no DC path} 1890 -665 0 0 0.2 0.2 {}
T {one access gate of a row, no DC path} 210 -365 0 0 0.2 0.2 {}
T {one access gate of a row, no DC path} 450 -365 0 0 0.2 0.2 {}
T {one access gate of a row, no DC path} 690 -365 0 0 0.2 0.2 {}
T {one access gate of a row, no DC path} 930 -365 0 0 0.2 0.2 {}
T {one access gate of a row, no DC path} 1170 -365 0 0 0.2 0.2 {}
T {one access gate of a row, no DC path} 1410 -365 0 0 0.2 0.2 {}
T {one access gate of a row, no DC path} 1650 -365 0 0 0.2 0.2 {}
T {one access gate of a row, no DC path} 1890 -365 0 0 0.2 0.2 {}
T {one access gate of a row, no DC path} 210 -65 0 0 0.2 0.2 {}
T {one access gate of a row, no DC path} 450 -65 0 0 0.2 0.2 {}
T {one access gate of a row, no DC path} 690 -65 0 0 0.2 0.2 {}
T {one access gate of a row, no DC path} 930 -65 0 0 0.2 0.2 {}
T {one access gate of a row, no DC path} 1170 -65 0 0 0.2 0.2 {}
T {one access gate of a row, no DC path} 1410 -65 0 0 0.2 0.2 {}
T {one access gate of a row, no DC path} 1650 -65 0 0 0.2 0.2 {}
T {one access gate of a row, no DC path} 1890 -65 0 0 0.2 0.2 {}
N 300 -820 300 -880 {}
N 540 -820 540 -880 {}
N 780 -820 780 -880 {}
N 1020 -820 1020 -880 {}
N 1260 -820 1260 -880 {}
N 1500 -820 1500 -880 {}
N 1740 -820 1740 -880 {}
N 1980 -820 1980 -880 {}
N 160 -880 300 -880 {}
N 300 -880 540 -880 {}
N 540 -880 780 -880 {}
N 780 -880 1020 -880 {}
N 1020 -880 1260 -880 {}
N 1260 -880 1500 -880 {}
N 1500 -880 1740 -880 {}
N 1740 -880 1980 -880 {}
N 270 -780 300 -780 {}
N 300 -780 330 -780 {}
N 330 -780 510 -780 {}
N 510 -780 540 -780 {}
N 540 -780 570 -780 {}
N 570 -780 750 -780 {}
N 750 -780 780 -780 {}
N 780 -780 810 -780 {}
N 810 -780 990 -780 {}
N 990 -780 1020 -780 {}
N 1020 -780 1050 -780 {}
N 1050 -780 1230 -780 {}
N 1230 -780 1260 -780 {}
N 1260 -780 1290 -780 {}
N 1290 -780 1470 -780 {}
N 1470 -780 1500 -780 {}
N 1500 -780 1530 -780 {}
N 1530 -780 1710 -780 {}
N 1710 -780 1740 -780 {}
N 1740 -780 1770 -780 {}
N 1770 -780 1950 -780 {}
N 1950 -780 1980 -780 {}
N 1980 -780 2010 -780 {}
N 2010 -780 2100 -780 {}
N 300 -520 300 -580 {}
N 540 -520 540 -580 {}
N 780 -520 780 -580 {}
N 1020 -520 1020 -580 {}
N 1260 -520 1260 -580 {}
N 1500 -520 1500 -580 {}
N 1740 -520 1740 -580 {}
N 1980 -520 1980 -580 {}
N 160 -580 300 -580 {}
N 300 -580 540 -580 {}
N 540 -580 780 -580 {}
N 780 -580 1020 -580 {}
N 1020 -580 1260 -580 {}
N 1260 -580 1500 -580 {}
N 1500 -580 1740 -580 {}
N 1740 -580 1980 -580 {}
N 270 -480 300 -480 {}
N 300 -480 330 -480 {}
N 330 -480 510 -480 {}
N 510 -480 540 -480 {}
N 540 -480 570 -480 {}
N 570 -480 750 -480 {}
N 750 -480 780 -480 {}
N 780 -480 810 -480 {}
N 810 -480 990 -480 {}
N 990 -480 1020 -480 {}
N 1020 -480 1050 -480 {}
N 1050 -480 1230 -480 {}
N 1230 -480 1260 -480 {}
N 1260 -480 1290 -480 {}
N 1290 -480 1470 -480 {}
N 1470 -480 1500 -480 {}
N 1500 -480 1530 -480 {}
N 1530 -480 1710 -480 {}
N 1710 -480 1740 -480 {}
N 1740 -480 1770 -480 {}
N 1770 -480 1950 -480 {}
N 1950 -480 1980 -480 {}
N 1980 -480 2010 -480 {}
N 2010 -480 2100 -480 {}
N 300 -220 300 -280 {}
N 540 -220 540 -280 {}
N 780 -220 780 -280 {}
N 1020 -220 1020 -280 {}
N 1260 -220 1260 -280 {}
N 1500 -220 1500 -280 {}
N 1740 -220 1740 -280 {}
N 1980 -220 1980 -280 {}
N 160 -280 300 -280 {}
N 300 -280 540 -280 {}
N 540 -280 780 -280 {}
N 780 -280 1020 -280 {}
N 1020 -280 1260 -280 {}
N 1260 -280 1500 -280 {}
N 1500 -280 1740 -280 {}
N 1740 -280 1980 -280 {}
N 270 -180 300 -180 {}
N 300 -180 330 -180 {}
N 330 -180 510 -180 {}
N 510 -180 540 -180 {}
N 540 -180 570 -180 {}
N 570 -180 750 -180 {}
N 750 -180 780 -180 {}
N 780 -180 810 -180 {}
N 810 -180 990 -180 {}
N 990 -180 1020 -180 {}
N 1020 -180 1050 -180 {}
N 1050 -180 1230 -180 {}
N 1230 -180 1260 -180 {}
N 1260 -180 1290 -180 {}
N 1290 -180 1470 -180 {}
N 1470 -180 1500 -180 {}
N 1500 -180 1530 -180 {}
N 1530 -180 1710 -180 {}
N 1710 -180 1740 -180 {}
N 1740 -180 1770 -180 {}
N 1770 -180 1950 -180 {}
N 1950 -180 1980 -180 {}
N 1980 -180 2010 -180 {}
N 2010 -180 2100 -180 {}
N 40 -880 160 -880 {}
N 160 -880 160 -580 {}
N 160 -580 160 -280 {}
N 2100 -780 2100 -480 {}
N 2100 -480 2100 -180 {}
N 2100 -180 2100 -140 {}
C {devices/ipin.sym} 40 -880 0 0 {name=p1 lab=WL}
C {devices/iopin.sym} 2100 -140 1 0 {name=p2 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -800 1 0 {name=MA0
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
C {sky130_fd_pr/nfet_01v8.sym} 540 -800 1 0 {name=MA1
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
C {sky130_fd_pr/nfet_01v8.sym} 780 -800 1 0 {name=MA2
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
C {sky130_fd_pr/nfet_01v8.sym} 1020 -800 1 0 {name=MA3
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
C {sky130_fd_pr/nfet_01v8.sym} 1260 -800 1 0 {name=MA4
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
C {sky130_fd_pr/nfet_01v8.sym} 1500 -800 1 0 {name=MA5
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
C {sky130_fd_pr/nfet_01v8.sym} 1740 -800 1 0 {name=MA6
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
C {sky130_fd_pr/nfet_01v8.sym} 1980 -800 1 0 {name=MA7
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
C {sky130_fd_pr/nfet_01v8.sym} 300 -500 1 0 {name=MA8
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
C {sky130_fd_pr/nfet_01v8.sym} 540 -500 1 0 {name=MA9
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
C {sky130_fd_pr/nfet_01v8.sym} 780 -500 1 0 {name=MA10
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
C {sky130_fd_pr/nfet_01v8.sym} 1020 -500 1 0 {name=MA11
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
C {sky130_fd_pr/nfet_01v8.sym} 1260 -500 1 0 {name=MA12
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
C {sky130_fd_pr/nfet_01v8.sym} 1500 -500 1 0 {name=MA13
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
C {sky130_fd_pr/nfet_01v8.sym} 1740 -500 1 0 {name=MA14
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
C {sky130_fd_pr/nfet_01v8.sym} 1980 -500 1 0 {name=MA15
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
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 1 0 {name=MA16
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
C {sky130_fd_pr/nfet_01v8.sym} 540 -200 1 0 {name=MA17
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
C {sky130_fd_pr/nfet_01v8.sym} 780 -200 1 0 {name=MA18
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
C {sky130_fd_pr/nfet_01v8.sym} 1020 -200 1 0 {name=MA19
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
C {sky130_fd_pr/nfet_01v8.sym} 1260 -200 1 0 {name=MA20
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
C {sky130_fd_pr/nfet_01v8.sym} 1500 -200 1 0 {name=MA21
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
C {sky130_fd_pr/nfet_01v8.sym} 1740 -200 1 0 {name=MA22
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
C {sky130_fd_pr/nfet_01v8.sym} 1980 -200 1 0 {name=MA23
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
