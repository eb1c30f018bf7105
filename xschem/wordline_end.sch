v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {MEP1 0.6/0.15: EN is up before any wordline rises, light on IDLE and PH_B} 240 450 0 0 0.15 0.15 {}
T {MEP2 0.6/0.15: as MEP1} 440 480 0 0 0.15 0.15 {}
T {MEN1 0.42/0.15: EN falls after CLK, untimed} 640 510 0 0 0.15 0.15 {}
T {MEN2 0.42/0.15: keeps EN low in the three idle groups} 840 540 0 0 0.15 0.15 {}
T {MPEN 0.42/0.15: clears END_B once the read ends} 1040 450 0 0 0.15 0.15 {}
T {MNEN 4.0/0.15: foot twice the trip device; EN toggles with every read} 1240 480 0 0 0.15 0.15 {}
T {MNWL0 2.0/0.15: trip on the rising row, 3 fF on it; 3.0 cost more than it saved} 1440 510 0 0 0.15 0.15 {}
T {MNWL1 2.0/0.15: as MNWL0} 1640 540 0 0 0.15 0.15 {}
T {MNWL2 2.0/0.15: as MNWL0} 1840 450 0 0 0.15 0.15 {}
T {MNWL3 2.0/0.15: as MNWL0} 2040 480 0 0 0.15 0.15 {}
T {MNH 0.42/0.15: holds END_B low after the row falls} 2240 510 0 0 0.15 0.15 {}
T {MP0 0.42/0.15: weak stack holds END_B high} 2440 540 0 0 0.15 0.15 {}
T {MP1 0.42/0.15: as MP0, light on the rows} 2640 450 0 0 0.15 0.15 {}
T {MP2 0.42/0.15: as MP0} 2840 480 0 0 0.15 0.15 {}
T {MP3 0.42/0.15: as MP0} 3040 510 0 0 0.15 0.15 {}
T {MPH 0.42/0.15: opens the stack once END is up} 3240 540 0 0 0.15 0.15 {}
T {MPE 4.0/0.15: raises END on four row gates; wider costs more in END_B than it saves in the wordline} 3440 450 0 0 0.15 0.15 {}
T {MNE 0.42/0.15: END falls after CLK, untimed; small, no crowbar as END_B falls} 3640 480 0 0 0.15 0.15 {}
T {END = not IDLE and not PH_B and (a wordline of the group up, or END)} 100 -710 0 0 0.25 0.25 {}
T {IDLE = NOR(RWLEN, ARM): set in a read once the row is well up, held until CLK falls} 100 -680 0 0 0.25 0.25 {}
N 280 0 280 -100 {}
N 880 0 880 -100 {}
N 100 -100 280 -100 {}
N 280 -100 880 -100 {}
N 320 -30 320 -590 {}
N 1120 -30 1120 -590 {}
N 2520 -30 2520 -590 {}
N 3520 -30 3520 -590 {}
N 320 30 320 100 {}
N 520 -30 520 -130 {}
N 3940 -130 3940 100 {}
N 520 -130 3940 -130 {}
N 320 100 3940 100 {}
N 480 0 480 -160 {}
N 680 0 680 -160 {}
N 100 -160 480 -160 {}
N 480 -160 680 -160 {}
N 520 30 520 130 {}
N 720 -30 720 -190 {}
N 920 -30 920 -190 {}
N 1080 0 1080 -190 {}
N 1280 0 1280 -190 {}
N 3980 -190 3980 130 {}
N 720 -190 920 -190 {}
N 920 -190 1080 -190 {}
N 1080 -190 1280 -190 {}
N 1280 -190 3980 -190 {}
N 520 130 3980 130 {}
N 720 30 720 410 {}
N 920 30 920 410 {}
N 1320 30 1320 410 {}
N 3720 30 3720 410 {}
N 1120 30 1120 160 {}
N 1520 -30 1520 -220 {}
N 1720 -30 1720 -220 {}
N 1920 -30 1920 -220 {}
N 2120 -30 2120 -220 {}
N 2320 -30 2320 -220 {}
N 3320 30 3320 160 {}
N 3480 0 3480 -220 {}
N 3680 0 3680 -220 {}
N 4020 -220 4020 160 {}
N 1520 -220 1720 -220 {}
N 1720 -220 1920 -220 {}
N 1920 -220 2120 -220 {}
N 2120 -220 2320 -220 {}
N 2320 -220 3480 -220 {}
N 3480 -220 3680 -220 {}
N 3680 -220 4020 -220 {}
N 1120 160 3320 160 {}
N 3320 160 4020 160 {}
N 1320 -30 1320 -250 {}
N 1520 30 1520 190 {}
N 1720 30 1720 190 {}
N 1920 30 1920 190 {}
N 2120 30 2120 190 {}
N 2320 30 2320 190 {}
N 4060 -250 4060 190 {}
N 1320 -250 4060 -250 {}
N 1520 190 1720 190 {}
N 1720 190 1920 190 {}
N 1920 190 2120 190 {}
N 2120 190 2320 190 {}
N 2320 190 4060 190 {}
N 1480 0 1480 -280 {}
N 2480 0 2480 -280 {}
N 100 -280 1480 -280 {}
N 1480 -280 2480 -280 {}
N 1680 0 1680 -310 {}
N 2680 0 2680 -310 {}
N 100 -310 1680 -310 {}
N 1680 -310 2680 -310 {}
N 1880 0 1880 -340 {}
N 2880 0 2880 -340 {}
N 100 -340 1880 -340 {}
N 1880 -340 2880 -340 {}
N 2080 0 2080 -370 {}
N 3080 0 3080 -370 {}
N 100 -370 2080 -370 {}
N 2080 -370 3080 -370 {}
N 2280 0 2280 -400 {}
N 3280 0 3280 -400 {}
N 3520 30 3520 220 {}
N 3720 -30 3720 -400 {}
N 4100 -400 4100 220 {}
N 2280 -400 3280 -400 {}
N 3280 -400 3720 -400 {}
N 3720 -400 4100 -400 {}
N 4100 -400 4500 -400 {}
N 3520 220 4100 220 {}
N 2520 30 2520 250 {}
N 2720 -30 2720 -430 {}
N 4140 -430 4140 250 {}
N 2720 -430 4140 -430 {}
N 2520 250 4140 250 {}
N 2720 30 2720 280 {}
N 2920 -30 2920 -460 {}
N 4180 -460 4180 280 {}
N 2920 -460 4180 -460 {}
N 2720 280 4180 280 {}
N 2920 30 2920 310 {}
N 3120 -30 3120 -490 {}
N 4220 -490 4220 310 {}
N 3120 -490 4220 -490 {}
N 2920 310 4220 310 {}
N 3120 30 3120 340 {}
N 3320 -30 3320 -520 {}
N 4260 -520 4260 340 {}
N 3320 -520 4260 -520 {}
N 3120 340 4260 340 {}
N 320 0 360 0 {}
N 360 0 360 -590 {}
N 520 0 560 0 {}
N 560 0 560 -590 {}
N 720 0 760 0 {}
N 760 0 760 410 {}
N 920 0 960 0 {}
N 960 0 960 410 {}
N 1120 0 1160 0 {}
N 1160 0 1160 -590 {}
N 1320 0 1360 0 {}
N 1360 0 1360 410 {}
N 1520 0 1560 0 {}
N 1560 0 1560 410 {}
N 1720 0 1760 0 {}
N 1760 0 1760 410 {}
N 1920 0 1960 0 {}
N 1960 0 1960 410 {}
N 2120 0 2160 0 {}
N 2160 0 2160 410 {}
N 2320 0 2360 0 {}
N 2360 0 2360 410 {}
N 2520 0 2560 0 {}
N 2560 0 2560 -590 {}
N 2720 0 2760 0 {}
N 2760 0 2760 -590 {}
N 2920 0 2960 0 {}
N 2960 0 2960 -590 {}
N 3120 0 3160 0 {}
N 3160 0 3160 -590 {}
N 3320 0 3360 0 {}
N 3360 0 3360 -590 {}
N 3520 0 3560 0 {}
N 3560 0 3560 -590 {}
N 3720 0 3760 0 {}
N 3760 0 3760 410 {}
N 60 -590 320 -590 {}
N 320 -590 360 -590 {}
N 360 -590 560 -590 {}
N 560 -590 1120 -590 {}
N 1120 -590 1160 -590 {}
N 1160 -590 2520 -590 {}
N 2520 -590 2560 -590 {}
N 2560 -590 2760 -590 {}
N 2760 -590 2960 -590 {}
N 2960 -590 3160 -590 {}
N 3160 -590 3360 -590 {}
N 3360 -590 3520 -590 {}
N 3520 -590 3560 -590 {}
N 3560 -590 4400 -590 {}
N 60 410 720 410 {}
N 720 410 760 410 {}
N 760 410 920 410 {}
N 920 410 960 410 {}
N 960 410 1320 410 {}
N 1320 410 1360 410 {}
N 1360 410 1560 410 {}
N 1560 410 1760 410 {}
N 1760 410 1960 410 {}
N 1960 410 2160 410 {}
N 2160 410 2360 410 {}
N 2360 410 3720 410 {}
N 3720 410 3760 410 {}
N 3760 410 4400 410 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MEP1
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MEP2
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MEN1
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
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MEN2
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
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MPEN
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
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MNEN
L=0.15
W=4.0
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
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MNWL0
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MNWL1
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=MNWL2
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MNWL3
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=MNH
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
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=MP0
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
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=MP1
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
C {sky130_fd_pr/pfet_01v8.sym} 2900 0 0 0 {name=MP2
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
C {sky130_fd_pr/pfet_01v8.sym} 3100 0 0 0 {name=MP3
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
C {sky130_fd_pr/pfet_01v8.sym} 3300 0 0 0 {name=MPH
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
C {sky130_fd_pr/pfet_01v8.sym} 3500 0 0 0 {name=MPE
L=0.15
W=4.0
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
C {sky130_fd_pr/nfet_01v8.sym} 3700 0 0 0 {name=MNE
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
C {devices/ipin.sym} 100 -280 0 0 {name=p0 lab=WL0}
C {devices/ipin.sym} 100 -310 0 0 {name=p1 lab=WL1}
C {devices/ipin.sym} 100 -340 0 0 {name=p2 lab=WL2}
C {devices/ipin.sym} 100 -370 0 0 {name=p3 lab=WL3}
C {devices/ipin.sym} 100 -100 0 0 {name=p4 lab=PH_B}
C {devices/ipin.sym} 100 -160 0 0 {name=p5 lab=IDLE}
C {devices/opin.sym} 4500 -400 0 0 {name=p20 lab=END}
C {devices/iopin.sym} 60 -590 0 0 {name=p21 lab=VDD}
C {devices/iopin.sym} 60 410 0 0 {name=p22 lab=VSS}
