v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {delay chain, 0.42/0.42 at L 0.20 sets the wordline pulse} 220 -760 0 0 0.2 0.2 {}
T {long enough that a newly selected row's wordline rises before END cuts it} 220 -730 0 0 0.2 0.2 {}
T {small input on RWLEN} 180 -280 0 0 0.2 0.2 {}
T {ARM holds END from RWL until CLK falls} 1100 -800 0 0 0.2 0.2 {}
T {END_B, held low from the chain's edge until CLK falls} 1100 -280 0 0 0.2 0.2 {}
T {one gate per high predecoded line, so only the selected four row gates toggle} 1620 -1060 0 0 0.2 0.2 {}
T {series PMOS 1.5 raise END on four row gates in about 30 ps at tt} 1620 -1030 0 0 0.2 0.2 {}
T {NMOS 0.42, END falls after CLK and is not timed} 1620 -120 0 0 0.2 0.2 {}
N 260 -650 260 -860 {}
N 260 -620 300 -620 {}
N 300 -620 300 -860 {}
N 260 -330 260 -180 {}
N 260 -360 300 -360 {}
N 300 -360 300 -180 {}
N 260 -590 260 -490 {}
N 260 -490 260 -390 {}
N 220 -620 200 -620 {}
N 200 -620 200 -490 {}
N 200 -490 200 -360 {}
N 200 -360 220 -360 {}
N 40 -490 200 -490 {}
N 460 -650 460 -860 {}
N 460 -620 500 -620 {}
N 500 -620 500 -860 {}
N 460 -330 460 -180 {}
N 460 -360 500 -360 {}
N 500 -360 500 -180 {}
N 460 -590 460 -490 {}
N 460 -490 460 -390 {}
N 420 -620 400 -620 {}
N 400 -620 400 -490 {}
N 400 -490 400 -360 {}
N 400 -360 420 -360 {}
N 260 -490 400 -490 {}
N 660 -650 660 -860 {}
N 660 -620 700 -620 {}
N 700 -620 700 -860 {}
N 660 -330 660 -180 {}
N 660 -360 700 -360 {}
N 700 -360 700 -180 {}
N 660 -590 660 -490 {}
N 660 -490 660 -390 {}
N 620 -620 600 -620 {}
N 600 -620 600 -490 {}
N 600 -490 600 -360 {}
N 600 -360 620 -360 {}
N 460 -490 600 -490 {}
N 860 -650 860 -860 {}
N 860 -620 900 -620 {}
N 900 -620 900 -860 {}
N 860 -330 860 -180 {}
N 860 -360 900 -360 {}
N 900 -360 900 -180 {}
N 860 -590 860 -490 {}
N 860 -490 860 -390 {}
N 820 -620 800 -620 {}
N 800 -620 800 -490 {}
N 800 -490 800 -360 {}
N 800 -360 820 -360 {}
N 660 -490 800 -490 {}
N 1160 -730 1160 -860 {}
N 1160 -670 1160 -590 {}
N 1160 -700 1200 -700 {}
N 1160 -560 1200 -560 {}
N 1200 -560 1200 -700 {}
N 1200 -700 1200 -860 {}
N 1160 -530 1160 -460 {}
N 1160 -460 1160 -390 {}
N 1160 -460 1380 -460 {}
N 1380 -460 1380 -390 {}
N 1160 -330 1160 -180 {}
N 1160 -360 1200 -360 {}
N 1200 -360 1200 -180 {}
N 1380 -330 1380 -180 {}
N 1380 -360 1420 -360 {}
N 1420 -360 1420 -180 {}
N 860 -490 1060 -490 {}
N 1060 -490 1060 -700 {}
N 1060 -700 1120 -700 {}
N 1060 -490 1060 -360 {}
N 1060 -360 1120 -360 {}
N 40 -230 1000 -230 {}
N 1000 -230 1000 -560 {}
N 1000 -560 1120 -560 {}
N 1000 -230 1320 -230 {}
N 1320 -230 1320 -360 {}
N 1320 -360 1340 -360 {}
N 1380 -460 1480 -460 {}
N 1480 -460 1480 -620 {}
N 1660 -730 1660 -860 {}
N 1660 -670 1660 -590 {}
N 1660 -700 1700 -700 {}
N 1660 -560 1700 -560 {}
N 1700 -560 1700 -700 {}
N 1700 -700 1700 -860 {}
N 1660 -530 1660 -460 {}
N 1660 -460 1660 -390 {}
N 1660 -460 1880 -460 {}
N 1880 -460 1880 -390 {}
N 1660 -330 1660 -180 {}
N 1660 -360 1700 -360 {}
N 1700 -360 1700 -180 {}
N 1880 -330 1880 -180 {}
N 1880 -360 1920 -360 {}
N 1920 -360 1920 -180 {}
N 1480 -620 1600 -620 {}
N 1600 -700 1600 -620 {}
N 1600 -620 1600 -360 {}
N 1600 -700 1620 -700 {}
N 1600 -360 1620 -360 {}
N 1570 -60 1570 -260 {}
N 1570 -260 1570 -560 {}
N 1570 -560 1620 -560 {}
N 1570 -260 1840 -260 {}
N 1840 -260 1840 -360 {}
N 1880 -460 1970 -460 {}
N 1970 -460 1970 -980 {}
N 2180 -730 2180 -860 {}
N 2180 -670 2180 -590 {}
N 2180 -700 2220 -700 {}
N 2180 -560 2220 -560 {}
N 2220 -560 2220 -700 {}
N 2220 -700 2220 -860 {}
N 2180 -530 2180 -460 {}
N 2180 -460 2180 -390 {}
N 2180 -460 2400 -460 {}
N 2400 -460 2400 -390 {}
N 2180 -330 2180 -180 {}
N 2180 -360 2220 -360 {}
N 2220 -360 2220 -180 {}
N 2400 -330 2400 -180 {}
N 2400 -360 2440 -360 {}
N 2440 -360 2440 -180 {}
N 1600 -620 2120 -620 {}
N 2120 -700 2120 -620 {}
N 2120 -620 2120 -360 {}
N 2120 -700 2140 -700 {}
N 2120 -360 2140 -360 {}
N 2090 -60 2090 -260 {}
N 2090 -260 2090 -560 {}
N 2090 -560 2140 -560 {}
N 2090 -260 2360 -260 {}
N 2360 -260 2360 -360 {}
N 2400 -460 2490 -460 {}
N 2490 -460 2490 -980 {}
N 2700 -730 2700 -860 {}
N 2700 -670 2700 -590 {}
N 2700 -700 2740 -700 {}
N 2700 -560 2740 -560 {}
N 2740 -560 2740 -700 {}
N 2740 -700 2740 -860 {}
N 2700 -530 2700 -460 {}
N 2700 -460 2700 -390 {}
N 2700 -460 2920 -460 {}
N 2920 -460 2920 -390 {}
N 2700 -330 2700 -180 {}
N 2700 -360 2740 -360 {}
N 2740 -360 2740 -180 {}
N 2920 -330 2920 -180 {}
N 2920 -360 2960 -360 {}
N 2960 -360 2960 -180 {}
N 2120 -620 2640 -620 {}
N 2640 -700 2640 -620 {}
N 2640 -620 2640 -360 {}
N 2640 -700 2660 -700 {}
N 2640 -360 2660 -360 {}
N 2610 -60 2610 -260 {}
N 2610 -260 2610 -560 {}
N 2610 -560 2660 -560 {}
N 2610 -260 2880 -260 {}
N 2880 -260 2880 -360 {}
N 2920 -460 3010 -460 {}
N 3010 -460 3010 -980 {}
N 3220 -730 3220 -860 {}
N 3220 -670 3220 -590 {}
N 3220 -700 3260 -700 {}
N 3220 -560 3260 -560 {}
N 3260 -560 3260 -700 {}
N 3260 -700 3260 -860 {}
N 3220 -530 3220 -460 {}
N 3220 -460 3220 -390 {}
N 3220 -460 3440 -460 {}
N 3440 -460 3440 -390 {}
N 3220 -330 3220 -180 {}
N 3220 -360 3260 -360 {}
N 3260 -360 3260 -180 {}
N 3440 -330 3440 -180 {}
N 3440 -360 3480 -360 {}
N 3480 -360 3480 -180 {}
N 2640 -620 3160 -620 {}
N 3160 -700 3160 -620 {}
N 3160 -620 3160 -360 {}
N 3160 -700 3180 -700 {}
N 3160 -360 3180 -360 {}
N 3130 -60 3130 -260 {}
N 3130 -260 3130 -560 {}
N 3130 -560 3180 -560 {}
N 3130 -260 3400 -260 {}
N 3400 -260 3400 -360 {}
N 3440 -460 3530 -460 {}
N 3530 -460 3530 -980 {}
N 40 -860 3600 -860 {}
N 900 -860 900 -900 {}
N 40 -180 3600 -180 {}
N 900 -180 900 -140 {}
C {devices/ipin.sym} 40 -490 0 0 {name=p1 lab=RWLEN}
C {sky130_fd_pr/pfet_01v8.sym} 240 -620 0 0 {name=MP1
L=0.20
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
C {sky130_fd_pr/nfet_01v8.sym} 240 -360 0 0 {name=MN1
L=0.20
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
C {sky130_fd_pr/pfet_01v8.sym} 440 -620 0 0 {name=MP2
L=0.20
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
C {sky130_fd_pr/nfet_01v8.sym} 440 -360 0 0 {name=MN2
L=0.20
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
C {sky130_fd_pr/pfet_01v8.sym} 640 -620 0 0 {name=MP3
L=0.20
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
C {sky130_fd_pr/nfet_01v8.sym} 640 -360 0 0 {name=MN3
L=0.20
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
C {sky130_fd_pr/pfet_01v8.sym} 840 -620 0 0 {name=MP4
L=0.20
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
C {sky130_fd_pr/nfet_01v8.sym} 840 -360 0 0 {name=MN4
L=0.20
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
C {sky130_fd_pr/pfet_01v8.sym} 1140 -700 0 0 {name=MPA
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
C {sky130_fd_pr/pfet_01v8.sym} 1140 -560 0 0 {name=MPB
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
C {sky130_fd_pr/nfet_01v8.sym} 1140 -360 0 0 {name=MNA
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -360 0 0 {name=MNB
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
C {devices/ipin.sym} 40 -230 0 0 {name=p2 lab=ARM}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -700 0 0 {name=MPE0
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
C {sky130_fd_pr/pfet_01v8.sym} 1640 -560 0 0 {name=MPH0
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
C {sky130_fd_pr/nfet_01v8.sym} 1640 -360 0 0 {name=MNE0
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
C {sky130_fd_pr/nfet_01v8.sym} 1860 -360 0 0 {name=MNH0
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
C {devices/ipin.sym} 1570 -60 0 0 {name=ph0 lab=PH0_B}
C {devices/opin.sym} 1970 -980 0 0 {name=end0 lab=END0}
C {sky130_fd_pr/pfet_01v8.sym} 2160 -700 0 0 {name=MPE1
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
C {sky130_fd_pr/pfet_01v8.sym} 2160 -560 0 0 {name=MPH1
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
C {sky130_fd_pr/nfet_01v8.sym} 2160 -360 0 0 {name=MNE1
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
C {sky130_fd_pr/nfet_01v8.sym} 2380 -360 0 0 {name=MNH1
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
C {devices/ipin.sym} 2090 -60 0 0 {name=ph1 lab=PH1_B}
C {devices/opin.sym} 2490 -980 0 0 {name=end1 lab=END1}
C {sky130_fd_pr/pfet_01v8.sym} 2680 -700 0 0 {name=MPE2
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
C {sky130_fd_pr/pfet_01v8.sym} 2680 -560 0 0 {name=MPH2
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
C {sky130_fd_pr/nfet_01v8.sym} 2680 -360 0 0 {name=MNE2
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
C {sky130_fd_pr/nfet_01v8.sym} 2900 -360 0 0 {name=MNH2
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
C {devices/ipin.sym} 2610 -60 0 0 {name=ph2 lab=PH2_B}
C {devices/opin.sym} 3010 -980 0 0 {name=end2 lab=END2}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -700 0 0 {name=MPE3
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
C {sky130_fd_pr/pfet_01v8.sym} 3200 -560 0 0 {name=MPH3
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
C {sky130_fd_pr/nfet_01v8.sym} 3200 -360 0 0 {name=MNE3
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
C {sky130_fd_pr/nfet_01v8.sym} 3420 -360 0 0 {name=MNH3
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
C {devices/ipin.sym} 3130 -60 0 0 {name=ph3 lab=PH3_B}
C {devices/opin.sym} 3530 -980 0 0 {name=end3 lab=END3}
C {devices/iopin.sym} 900 -900 3 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 900 -140 1 0 {name=p5 lab=VSS}
