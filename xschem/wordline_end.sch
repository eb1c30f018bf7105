v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {MQN1 0.42/0.15: minimum, RWLEN drives four of these} 240 480 0 0 0.15 0.15 {}
T {MQP1 0.42/0.15: minimum on RWLEN} 440 510 0 0 0.15 0.15 {}
T {MQP2 0.42/0.15: IDLE rises after CLK falls, untimed} 640 540 0 0 0.15 0.15 {}
T {MQN2 0.42/0.15: minimum on ARM} 840 570 0 0 0.15 0.15 {}
T {MEP 1.0/0.15: EN is up before any wordline rises} 1040 480 0 0 0.15 0.15 {}
T {MEN 0.42/0.15: EN falls after CLK, untimed} 1240 510 0 0 0.15 0.15 {}
T {MPEN 0.42/0.15: clears END_B once the read ends} 1440 540 0 0 0.15 0.15 {}
T {MNEN 6.0/0.15: wide foot, so the wordline device sets the trip} 1640 570 0 0 0.15 0.15 {}
T {MNWL0 3.0/0.15: wide, to trip early on the rising row, 4.5 fF on it} 1840 480 0 0 0.15 0.15 {}
T {MNWL1 3.0/0.15: as MNWL0} 2040 510 0 0 0.15 0.15 {}
T {MNWL2 3.0/0.15: as MNWL0} 2240 540 0 0 0.15 0.15 {}
T {MNWL3 3.0/0.15: as MNWL0} 2440 570 0 0 0.15 0.15 {}
T {MNH 0.42/0.15: holds END_B low after the row falls} 2640 480 0 0 0.15 0.15 {}
T {MP0 0.42/0.15: weak stack holds END_B high} 2840 510 0 0 0.15 0.15 {}
T {MP1 0.42/0.15: as MP0, light on the rows} 3040 540 0 0 0.15 0.15 {}
T {MP2 0.42/0.15: as MP0} 3240 570 0 0 0.15 0.15 {}
T {MP3 0.42/0.15: as MP0} 3440 480 0 0 0.15 0.15 {}
T {MPH 0.42/0.15: opens the stack once END is up} 3640 510 0 0 0.15 0.15 {}
T {MPE 5.0/0.15: raises END on four row gates, the PMOS edge} 3840 540 0 0 0.15 0.15 {}
T {MNE 0.84/0.15: END falls after CLK, untimed} 4040 570 0 0 0.15 0.15 {}
T {END = (RWLEN or ARM) and (a wordline of the group up, or END)} 100 -740 0 0 0.25 0.25 {}
T {set in a read once the row has nearly risen, held by ARM until CLK falls} 100 -710 0 0 0.25 0.25 {}
N 280 0 280 -100 {}
N 480 0 480 -100 {}
N 100 -100 280 -100 {}
N 280 -100 480 -100 {}
N 320 -30 320 -130 {}
N 720 30 720 100 {}
N 920 -30 920 -130 {}
N 1080 0 1080 -130 {}
N 1280 0 1280 -130 {}
N 4340 -130 4340 100 {}
N 320 -130 920 -130 {}
N 920 -130 1080 -130 {}
N 1080 -130 1280 -130 {}
N 1280 -130 4340 -130 {}
N 720 100 4340 100 {}
N 320 30 320 440 {}
N 920 30 920 440 {}
N 1320 30 1320 440 {}
N 1720 30 1720 440 {}
N 4120 30 4120 440 {}
N 520 -30 520 -620 {}
N 1120 -30 1120 -620 {}
N 1520 -30 1520 -620 {}
N 2920 -30 2920 -620 {}
N 3920 -30 3920 -620 {}
N 520 30 520 130 {}
N 720 -30 720 -160 {}
N 4380 -160 4380 130 {}
N 720 -160 4380 -160 {}
N 520 130 4380 130 {}
N 680 0 680 -190 {}
N 880 0 880 -190 {}
N 100 -190 680 -190 {}
N 680 -190 880 -190 {}
N 1120 30 1120 160 {}
N 1320 -30 1320 -220 {}
N 1480 0 1480 -220 {}
N 1680 0 1680 -220 {}
N 4420 -220 4420 160 {}
N 1320 -220 1480 -220 {}
N 1480 -220 1680 -220 {}
N 1680 -220 4420 -220 {}
N 1120 160 4420 160 {}
N 1520 30 1520 190 {}
N 1920 -30 1920 -250 {}
N 2120 -30 2120 -250 {}
N 2320 -30 2320 -250 {}
N 2520 -30 2520 -250 {}
N 2720 -30 2720 -250 {}
N 3720 30 3720 190 {}
N 3880 0 3880 -250 {}
N 4080 0 4080 -250 {}
N 4460 -250 4460 190 {}
N 1920 -250 2120 -250 {}
N 2120 -250 2320 -250 {}
N 2320 -250 2520 -250 {}
N 2520 -250 2720 -250 {}
N 2720 -250 3880 -250 {}
N 3880 -250 4080 -250 {}
N 4080 -250 4460 -250 {}
N 1520 190 3720 190 {}
N 3720 190 4460 190 {}
N 1720 -30 1720 -280 {}
N 1920 30 1920 220 {}
N 2120 30 2120 220 {}
N 2320 30 2320 220 {}
N 2520 30 2520 220 {}
N 2720 30 2720 220 {}
N 4500 -280 4500 220 {}
N 1720 -280 4500 -280 {}
N 1920 220 2120 220 {}
N 2120 220 2320 220 {}
N 2320 220 2520 220 {}
N 2520 220 2720 220 {}
N 2720 220 4500 220 {}
N 1880 0 1880 -310 {}
N 2880 0 2880 -310 {}
N 100 -310 1880 -310 {}
N 1880 -310 2880 -310 {}
N 2080 0 2080 -340 {}
N 3080 0 3080 -340 {}
N 100 -340 2080 -340 {}
N 2080 -340 3080 -340 {}
N 2280 0 2280 -370 {}
N 3280 0 3280 -370 {}
N 100 -370 2280 -370 {}
N 2280 -370 3280 -370 {}
N 2480 0 2480 -400 {}
N 3480 0 3480 -400 {}
N 100 -400 2480 -400 {}
N 2480 -400 3480 -400 {}
N 2680 0 2680 -430 {}
N 3680 0 3680 -430 {}
N 3920 30 3920 250 {}
N 4120 -30 4120 -430 {}
N 4540 -430 4540 250 {}
N 2680 -430 3680 -430 {}
N 3680 -430 4120 -430 {}
N 4120 -430 4540 -430 {}
N 4540 -430 4900 -430 {}
N 3920 250 4540 250 {}
N 2920 30 2920 280 {}
N 3120 -30 3120 -460 {}
N 4580 -460 4580 280 {}
N 3120 -460 4580 -460 {}
N 2920 280 4580 280 {}
N 3120 30 3120 310 {}
N 3320 -30 3320 -490 {}
N 4620 -490 4620 310 {}
N 3320 -490 4620 -490 {}
N 3120 310 4620 310 {}
N 3320 30 3320 340 {}
N 3520 -30 3520 -520 {}
N 4660 -520 4660 340 {}
N 3520 -520 4660 -520 {}
N 3320 340 4660 340 {}
N 3520 30 3520 370 {}
N 3720 -30 3720 -550 {}
N 4700 -550 4700 370 {}
N 3720 -550 4700 -550 {}
N 3520 370 4700 370 {}
N 320 0 360 0 {}
N 360 0 360 440 {}
N 520 0 560 0 {}
N 560 0 560 -620 {}
N 720 0 760 0 {}
N 760 0 760 -620 {}
N 920 0 960 0 {}
N 960 0 960 440 {}
N 1120 0 1160 0 {}
N 1160 0 1160 -620 {}
N 1320 0 1360 0 {}
N 1360 0 1360 440 {}
N 1520 0 1560 0 {}
N 1560 0 1560 -620 {}
N 1720 0 1760 0 {}
N 1760 0 1760 440 {}
N 1920 0 1960 0 {}
N 1960 0 1960 440 {}
N 2120 0 2160 0 {}
N 2160 0 2160 440 {}
N 2320 0 2360 0 {}
N 2360 0 2360 440 {}
N 2520 0 2560 0 {}
N 2560 0 2560 440 {}
N 2720 0 2760 0 {}
N 2760 0 2760 440 {}
N 2920 0 2960 0 {}
N 2960 0 2960 -620 {}
N 3120 0 3160 0 {}
N 3160 0 3160 -620 {}
N 3320 0 3360 0 {}
N 3360 0 3360 -620 {}
N 3520 0 3560 0 {}
N 3560 0 3560 -620 {}
N 3720 0 3760 0 {}
N 3760 0 3760 -620 {}
N 3920 0 3960 0 {}
N 3960 0 3960 -620 {}
N 4120 0 4160 0 {}
N 4160 0 4160 440 {}
N 60 -620 520 -620 {}
N 520 -620 560 -620 {}
N 560 -620 760 -620 {}
N 760 -620 1120 -620 {}
N 1120 -620 1160 -620 {}
N 1160 -620 1520 -620 {}
N 1520 -620 1560 -620 {}
N 1560 -620 2920 -620 {}
N 2920 -620 2960 -620 {}
N 2960 -620 3160 -620 {}
N 3160 -620 3360 -620 {}
N 3360 -620 3560 -620 {}
N 3560 -620 3760 -620 {}
N 3760 -620 3920 -620 {}
N 3920 -620 3960 -620 {}
N 3960 -620 4800 -620 {}
N 60 440 320 440 {}
N 320 440 360 440 {}
N 360 440 920 440 {}
N 920 440 960 440 {}
N 960 440 1320 440 {}
N 1320 440 1360 440 {}
N 1360 440 1720 440 {}
N 1720 440 1760 440 {}
N 1760 440 1960 440 {}
N 1960 440 2160 440 {}
N 2160 440 2360 440 {}
N 2360 440 2560 440 {}
N 2560 440 2760 440 {}
N 2760 440 4120 440 {}
N 4120 440 4160 440 {}
N 4160 440 4800 440 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MQN1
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
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MQP1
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
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MQP2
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
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MQN2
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
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MEP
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
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MEN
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
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPEN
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
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MNEN
L=0.15
W=6.0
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
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=MNWL0
L=0.15
W=3.0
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
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MNWL1
L=0.15
W=3.0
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
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=MNWL2
L=0.15
W=3.0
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
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MNWL3
L=0.15
W=3.0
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
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=MNH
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
C {sky130_fd_pr/pfet_01v8.sym} 2900 0 0 0 {name=MP0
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
C {sky130_fd_pr/pfet_01v8.sym} 3100 0 0 0 {name=MP1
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
C {sky130_fd_pr/pfet_01v8.sym} 3300 0 0 0 {name=MP2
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
C {sky130_fd_pr/pfet_01v8.sym} 3500 0 0 0 {name=MP3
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
C {sky130_fd_pr/pfet_01v8.sym} 3700 0 0 0 {name=MPH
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
C {sky130_fd_pr/pfet_01v8.sym} 3900 0 0 0 {name=MPE
L=0.15
W=5.0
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
C {sky130_fd_pr/nfet_01v8.sym} 4100 0 0 0 {name=MNE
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
C {devices/ipin.sym} 100 -310 0 0 {name=p0 lab=WL0}
C {devices/ipin.sym} 100 -340 0 0 {name=p1 lab=WL1}
C {devices/ipin.sym} 100 -370 0 0 {name=p2 lab=WL2}
C {devices/ipin.sym} 100 -400 0 0 {name=p3 lab=WL3}
C {devices/ipin.sym} 100 -100 0 0 {name=p4 lab=RWLEN}
C {devices/ipin.sym} 100 -190 0 0 {name=p5 lab=ARM}
C {devices/opin.sym} 4900 -430 0 0 {name=p9 lab=END}
C {devices/iopin.sym} 60 -620 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} 60 440 0 0 {name=p11 lab=VSS}
