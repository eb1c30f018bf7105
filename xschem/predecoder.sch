v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {input inverter, drives two NAND inputs} 360 -3340 0 0 0.2 0.2 {}
T {input inverter, minimum NMOS} 360 -3080 0 0 0.2 0.2 {}
T {input inverter, drives two NAND inputs} 360 -2860 0 0 0.2 0.2 {}
T {input inverter, minimum NMOS} 360 -2600 0 0 0.2 0.2 {}
T {pull-up for four row gates
and 6 fF of wire} 1010 -2400 0 0 0.2 0.2 {}
T {pull-up for four row gates
and 6 fF of wire} 1210 -2400 0 0 0.2 0.2 {}
T {enable pull-up,
one per output} 1410 -2400 0 0 0.2 0.2 {}
T {stack of three at 1.26, the pull-down of the old pair} 1460 -2160 0 0 0.2 0.2 {}
T {stack of three at 1.26, the pull-down of the old pair} 1460 -2040 0 0 0.2 0.2 {}
T {enable at the foot of the stack} 1460 -1920 0 0 0.2 0.2 {}
T {pull-up for four row gates
and 6 fF of wire} 1010 -1700 0 0 0.2 0.2 {}
T {pull-up for four row gates
and 6 fF of wire} 1210 -1700 0 0 0.2 0.2 {}
T {enable pull-up,
one per output} 1410 -1700 0 0 0.2 0.2 {}
T {stack of three at 1.26, the pull-down of the old pair} 1460 -1460 0 0 0.2 0.2 {}
T {stack of three at 1.26, the pull-down of the old pair} 1460 -1340 0 0 0.2 0.2 {}
T {enable at the foot of the stack} 1460 -1220 0 0 0.2 0.2 {}
T {pull-up for four row gates
and 6 fF of wire} 1010 -1000 0 0 0.2 0.2 {}
T {pull-up for four row gates
and 6 fF of wire} 1210 -1000 0 0 0.2 0.2 {}
T {enable pull-up,
one per output} 1410 -1000 0 0 0.2 0.2 {}
T {stack of three at 1.26, the pull-down of the old pair} 1460 -760 0 0 0.2 0.2 {}
T {stack of three at 1.26, the pull-down of the old pair} 1460 -640 0 0 0.2 0.2 {}
T {enable at the foot of the stack} 1460 -520 0 0 0.2 0.2 {}
T {pull-up for four row gates
and 6 fF of wire} 1010 -300 0 0 0.2 0.2 {}
T {pull-up for four row gates
and 6 fF of wire} 1210 -300 0 0 0.2 0.2 {}
T {enable pull-up,
one per output} 1410 -300 0 0 0.2 0.2 {}
T {stack of three at 1.26, the pull-down of the old pair} 1460 -60 0 0 0.2 0.2 {}
T {stack of three at 1.26, the pull-down of the old pair} 1460 60 0 0 0.2 0.2 {}
T {enable at the foot of the stack} 1460 180 0 0 0.2 0.2 {}
N 260 -3300 220 -3300 {}
N 220 -3300 220 -3200 {}
N 220 -3200 220 -3100 {}
N 220 -3100 260 -3100 {}
N 40 -3200 120 -3200 {}
N 120 -3200 220 -3200 {}
N 300 -3270 300 -3200 {}
N 300 -3200 300 -3130 {}
N 300 -3330 300 -3350 {}
N 300 -3350 300 -3400 {}
N 300 -3300 340 -3300 {}
N 340 -3300 340 -3350 {}
N 340 -3350 300 -3350 {}
N 300 -3070 300 -3050 {}
N 300 -3050 300 -3000 {}
N 300 -3100 340 -3100 {}
N 340 -3100 340 -3050 {}
N 340 -3050 300 -3050 {}
N 300 -3400 1800 -3400 {}
N 300 -3000 1860 -3000 {}
N 260 -2820 220 -2820 {}
N 220 -2820 220 -2720 {}
N 220 -2720 220 -2620 {}
N 220 -2620 260 -2620 {}
N 40 -2720 160 -2720 {}
N 160 -2720 220 -2720 {}
N 300 -2790 300 -2720 {}
N 300 -2720 300 -2650 {}
N 300 -2850 300 -2870 {}
N 300 -2870 300 -2920 {}
N 300 -2820 340 -2820 {}
N 340 -2820 340 -2870 {}
N 340 -2870 300 -2870 {}
N 300 -2590 300 -2570 {}
N 300 -2570 300 -2520 {}
N 300 -2620 340 -2620 {}
N 340 -2620 340 -2570 {}
N 340 -2570 300 -2570 {}
N 300 -2920 1800 -2920 {}
N 300 -2520 1860 -2520 {}
N 120 -3200 120 -1440 {}
N 120 -1440 120 -40 {}
N 160 -2720 160 -620 {}
N 160 -620 160 80 {}
N 300 -3200 420 -3200 {}
N 420 -3200 420 -2140 {}
N 420 -2140 420 -740 {}
N 300 -2720 480 -2720 {}
N 480 -2720 480 -2020 {}
N 480 -2020 480 -1320 {}
N 40 -2480 540 -2480 {}
N 540 -2480 540 -1900 {}
N 540 -1900 540 -1200 {}
N 540 -1200 540 -500 {}
N 540 -500 540 200 {}
N 960 -2370 960 -2440 {}
N 960 -2310 960 -2260 {}
N 960 -2340 1000 -2340 {}
N 1000 -2340 1000 -2440 {}
N 1160 -2370 1160 -2440 {}
N 1160 -2310 1160 -2260 {}
N 1160 -2340 1200 -2340 {}
N 1200 -2340 1200 -2440 {}
N 1360 -2370 1360 -2440 {}
N 1360 -2310 1360 -2260 {}
N 1360 -2340 1400 -2340 {}
N 1400 -2340 1400 -2440 {}
N 1360 -2110 1360 -2050 {}
N 1360 -1990 1360 -1930 {}
N 1360 -2170 1360 -2260 {}
N 1360 -1870 1360 -1820 {}
N 1360 -2140 1400 -2140 {}
N 1400 -2140 1400 -2020 {}
N 1400 -2020 1400 -1900 {}
N 1400 -1900 1400 -1820 {}
N 1360 -2020 1400 -2020 {}
N 1360 -1900 1400 -1900 {}
N 420 -2140 900 -2140 {}
N 900 -2140 1320 -2140 {}
N 900 -2140 900 -2340 {}
N 900 -2340 920 -2340 {}
N 480 -2020 1100 -2020 {}
N 1100 -2020 1320 -2020 {}
N 1100 -2020 1100 -2340 {}
N 1100 -2340 1120 -2340 {}
N 540 -1900 1300 -1900 {}
N 1300 -1900 1320 -1900 {}
N 1300 -1900 1300 -2340 {}
N 1300 -2340 1320 -2340 {}
N 960 -2260 1160 -2260 {}
N 1160 -2260 1360 -2260 {}
N 1360 -2260 1600 -2260 {}
N 960 -2440 1000 -2440 {}
N 1000 -2440 1160 -2440 {}
N 1160 -2440 1200 -2440 {}
N 1200 -2440 1360 -2440 {}
N 1360 -2440 1400 -2440 {}
N 1400 -2440 1800 -2440 {}
N 1360 -1820 1400 -1820 {}
N 1400 -1820 1860 -1820 {}
N 960 -1670 960 -1740 {}
N 960 -1610 960 -1560 {}
N 960 -1640 1000 -1640 {}
N 1000 -1640 1000 -1740 {}
N 1160 -1670 1160 -1740 {}
N 1160 -1610 1160 -1560 {}
N 1160 -1640 1200 -1640 {}
N 1200 -1640 1200 -1740 {}
N 1360 -1670 1360 -1740 {}
N 1360 -1610 1360 -1560 {}
N 1360 -1640 1400 -1640 {}
N 1400 -1640 1400 -1740 {}
N 1360 -1410 1360 -1350 {}
N 1360 -1290 1360 -1230 {}
N 1360 -1470 1360 -1560 {}
N 1360 -1170 1360 -1120 {}
N 1360 -1440 1400 -1440 {}
N 1400 -1440 1400 -1320 {}
N 1400 -1320 1400 -1200 {}
N 1400 -1200 1400 -1120 {}
N 1360 -1320 1400 -1320 {}
N 1360 -1200 1400 -1200 {}
N 120 -1440 900 -1440 {}
N 900 -1440 1320 -1440 {}
N 900 -1440 900 -1640 {}
N 900 -1640 920 -1640 {}
N 480 -1320 1100 -1320 {}
N 1100 -1320 1320 -1320 {}
N 1100 -1320 1100 -1640 {}
N 1100 -1640 1120 -1640 {}
N 540 -1200 1300 -1200 {}
N 1300 -1200 1320 -1200 {}
N 1300 -1200 1300 -1640 {}
N 1300 -1640 1320 -1640 {}
N 960 -1560 1160 -1560 {}
N 1160 -1560 1360 -1560 {}
N 1360 -1560 1600 -1560 {}
N 960 -1740 1000 -1740 {}
N 1000 -1740 1160 -1740 {}
N 1160 -1740 1200 -1740 {}
N 1200 -1740 1360 -1740 {}
N 1360 -1740 1400 -1740 {}
N 1400 -1740 1800 -1740 {}
N 1360 -1120 1400 -1120 {}
N 1400 -1120 1860 -1120 {}
N 960 -970 960 -1040 {}
N 960 -910 960 -860 {}
N 960 -940 1000 -940 {}
N 1000 -940 1000 -1040 {}
N 1160 -970 1160 -1040 {}
N 1160 -910 1160 -860 {}
N 1160 -940 1200 -940 {}
N 1200 -940 1200 -1040 {}
N 1360 -970 1360 -1040 {}
N 1360 -910 1360 -860 {}
N 1360 -940 1400 -940 {}
N 1400 -940 1400 -1040 {}
N 1360 -710 1360 -650 {}
N 1360 -590 1360 -530 {}
N 1360 -770 1360 -860 {}
N 1360 -470 1360 -420 {}
N 1360 -740 1400 -740 {}
N 1400 -740 1400 -620 {}
N 1400 -620 1400 -500 {}
N 1400 -500 1400 -420 {}
N 1360 -620 1400 -620 {}
N 1360 -500 1400 -500 {}
N 420 -740 900 -740 {}
N 900 -740 1320 -740 {}
N 900 -740 900 -940 {}
N 900 -940 920 -940 {}
N 160 -620 1100 -620 {}
N 1100 -620 1320 -620 {}
N 1100 -620 1100 -940 {}
N 1100 -940 1120 -940 {}
N 540 -500 1300 -500 {}
N 1300 -500 1320 -500 {}
N 1300 -500 1300 -940 {}
N 1300 -940 1320 -940 {}
N 960 -860 1160 -860 {}
N 1160 -860 1360 -860 {}
N 1360 -860 1600 -860 {}
N 960 -1040 1000 -1040 {}
N 1000 -1040 1160 -1040 {}
N 1160 -1040 1200 -1040 {}
N 1200 -1040 1360 -1040 {}
N 1360 -1040 1400 -1040 {}
N 1400 -1040 1800 -1040 {}
N 1360 -420 1400 -420 {}
N 1400 -420 1860 -420 {}
N 960 -270 960 -340 {}
N 960 -210 960 -160 {}
N 960 -240 1000 -240 {}
N 1000 -240 1000 -340 {}
N 1160 -270 1160 -340 {}
N 1160 -210 1160 -160 {}
N 1160 -240 1200 -240 {}
N 1200 -240 1200 -340 {}
N 1360 -270 1360 -340 {}
N 1360 -210 1360 -160 {}
N 1360 -240 1400 -240 {}
N 1400 -240 1400 -340 {}
N 1360 -10 1360 50 {}
N 1360 110 1360 170 {}
N 1360 -70 1360 -160 {}
N 1360 230 1360 280 {}
N 1360 -40 1400 -40 {}
N 1400 -40 1400 80 {}
N 1400 80 1400 200 {}
N 1400 200 1400 280 {}
N 1360 80 1400 80 {}
N 1360 200 1400 200 {}
N 120 -40 900 -40 {}
N 900 -40 1320 -40 {}
N 900 -40 900 -240 {}
N 900 -240 920 -240 {}
N 160 80 1100 80 {}
N 1100 80 1320 80 {}
N 1100 80 1100 -240 {}
N 1100 -240 1120 -240 {}
N 540 200 1300 200 {}
N 1300 200 1320 200 {}
N 1300 200 1300 -240 {}
N 1300 -240 1320 -240 {}
N 960 -160 1160 -160 {}
N 1160 -160 1360 -160 {}
N 1360 -160 1600 -160 {}
N 960 -340 1000 -340 {}
N 1000 -340 1160 -340 {}
N 1160 -340 1200 -340 {}
N 1200 -340 1360 -340 {}
N 1360 -340 1400 -340 {}
N 1400 -340 1800 -340 {}
N 1360 280 1400 280 {}
N 1400 280 1860 280 {}
N 1800 -3460 1800 -3400 {}
N 1800 -3400 1800 -2920 {}
N 1800 -2920 1800 -2440 {}
N 1800 -2440 1800 -1740 {}
N 1800 -1740 1800 -1040 {}
N 1800 -1040 1800 -340 {}
N 1860 -3000 1860 -2520 {}
N 1860 -2520 1860 -1820 {}
N 1860 -1820 1860 -1120 {}
N 1860 -1120 1860 -420 {}
N 1860 -420 1860 280 {}
N 1860 280 1860 340 {}
C {devices/ipin.sym} 40 -3200 0 0 {name=p1 lab=A0}
C {devices/ipin.sym} 40 -2720 0 0 {name=p2 lab=A1}
C {devices/opin.sym} 1600 -2260 0 0 {name=p3 lab=P0_B}
C {devices/opin.sym} 1600 -1560 0 0 {name=p4 lab=P1_B}
C {devices/opin.sym} 1600 -860 0 0 {name=p5 lab=P2_B}
C {devices/opin.sym} 1600 -160 0 0 {name=p6 lab=P3_B}
C {devices/iopin.sym} 1800 -3460 3 0 {name=p7 lab=VDD}
C {devices/iopin.sym} 1860 340 1 0 {name=p8 lab=VSS}
C {devices/ipin.sym} 40 -2480 0 0 {name=p9 lab=EN}
C {sky130_fd_pr/pfet_01v8.sym} 280 -3300 0 0 {name=MPIA0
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
C {sky130_fd_pr/nfet_01v8.sym} 280 -3100 0 0 {name=MNIA0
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
C {sky130_fd_pr/pfet_01v8.sym} 280 -2820 0 0 {name=MPIA1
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
C {sky130_fd_pr/nfet_01v8.sym} 280 -2620 0 0 {name=MNIA1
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
C {sky130_fd_pr/pfet_01v8.sym} 940 -2340 0 0 {name=MPA0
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
C {sky130_fd_pr/pfet_01v8.sym} 1140 -2340 0 0 {name=MPB0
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
C {sky130_fd_pr/pfet_01v8.sym} 1340 -2340 0 0 {name=MPE0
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
C {sky130_fd_pr/nfet_01v8.sym} 1340 -2140 0 0 {name=MNA0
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
C {sky130_fd_pr/nfet_01v8.sym} 1340 -2020 0 0 {name=MNB0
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
C {sky130_fd_pr/nfet_01v8.sym} 1340 -1900 0 0 {name=MNE0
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
C {sky130_fd_pr/pfet_01v8.sym} 940 -1640 0 0 {name=MPA1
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
C {sky130_fd_pr/pfet_01v8.sym} 1140 -1640 0 0 {name=MPB1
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
C {sky130_fd_pr/pfet_01v8.sym} 1340 -1640 0 0 {name=MPE1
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
C {sky130_fd_pr/nfet_01v8.sym} 1340 -1440 0 0 {name=MNA1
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
C {sky130_fd_pr/nfet_01v8.sym} 1340 -1320 0 0 {name=MNB1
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
C {sky130_fd_pr/nfet_01v8.sym} 1340 -1200 0 0 {name=MNE1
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
C {sky130_fd_pr/pfet_01v8.sym} 940 -940 0 0 {name=MPA2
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
C {sky130_fd_pr/pfet_01v8.sym} 1140 -940 0 0 {name=MPB2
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
C {sky130_fd_pr/pfet_01v8.sym} 1340 -940 0 0 {name=MPE2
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
C {sky130_fd_pr/nfet_01v8.sym} 1340 -740 0 0 {name=MNA2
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
C {sky130_fd_pr/nfet_01v8.sym} 1340 -620 0 0 {name=MNB2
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
C {sky130_fd_pr/nfet_01v8.sym} 1340 -500 0 0 {name=MNE2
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
C {sky130_fd_pr/pfet_01v8.sym} 940 -240 0 0 {name=MPA3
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
C {sky130_fd_pr/pfet_01v8.sym} 1140 -240 0 0 {name=MPB3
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
C {sky130_fd_pr/pfet_01v8.sym} 1340 -240 0 0 {name=MPE3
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
C {sky130_fd_pr/nfet_01v8.sym} 1340 -40 0 0 {name=MNA3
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
C {sky130_fd_pr/nfet_01v8.sym} 1340 80 0 0 {name=MNB3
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
C {sky130_fd_pr/nfet_01v8.sym} 1340 200 0 0 {name=MNE3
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
