v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {MEP1 0.6/0.15: EN is up before any wordline rises, light on IDLE and PH_B} 370 -450 0 0 0.15 0.15 {}
T {MEP2 0.6/0.15: as MEP1} 370 -330 0 0 0.15 0.15 {}
T {MEN1 0.42/0.15: EN falls after CLK, untimed} 370 -150 0 0 0.15 0.15 {}
T {MEN2 0.42/0.15: keeps EN low in the three idle groups} 830 -150 0 0 0.15 0.15 {}
T {MPEN 0.42/0.15: clears END_B once the read ends} 1390 -1000 0 0 0.15 0.15 {}
T {MNEN 4.0/0.15: foot twice the trip device; EN toggles with every read} 1290 -75 0 0 0.15 0.15 {}
T {MNWL0 2.0/0.15: trip on the rising row, 3 fF on it; 3.0 cost more than it saved} 1770 -215 0 0 0.15 0.15 {}
T {MNWL1 2.0/0.15: as MNWL0} 2230 -215 0 0 0.15 0.15 {}
T {MNWL2 2.0/0.15: as MNWL0} 2690 -215 0 0 0.15 0.15 {}
T {MNWL3 2.0/0.15: as MNWL0} 3150 -215 0 0 0.15 0.15 {}
T {MNH 0.42/0.15: holds END_B low after the row falls} 3670 -215 0 0 0.15 0.15 {}
T {MP0 0.42/0.15: weak stack holds END_B high} 3550 -870 0 0 0.15 0.15 {}
T {MP1 0.42/0.15: as MP0, light on the rows} 3550 -750 0 0 0.15 0.15 {}
T {MP2 0.42/0.15: as MP0} 3550 -630 0 0 0.15 0.15 {}
T {MP3 0.42/0.15: as MP0} 3550 -510 0 0 0.15 0.15 {}
T {MPH 0.42/0.15: opens the stack once END is up} 3550 -390 0 0 0.15 0.15 {}
T {MPE 4.0/0.15: raises END on four row gates; wider costs more in END_B than it saves in the wordline} 4090 -560 0 0 0.15 0.15 {}
T {MNE 0.42/0.15: END falls after CLK, untimed; small, no crowbar as END_B falls} 4090 -370 0 0 0.15 0.15 {}
T {END = not IDLE and not PH_B and (a wordline of the group up, or END)} 100 -1220 0 0 0.25 0.25 {}
T {IDLE = NOR(RWLEN, ARM): set in a read once the row is well up, held until CLK falls} 100 -1190 0 0 0.25 0.25 {}
N 320 -1100 320 -480 {}
N 320 -480 320 -470 {}
N 320 -440 360 -440 {}
N 360 -480 360 -440 {}
N 320 -480 360 -480 {}
N 320 -320 360 -320 {}
N 360 -440 360 -320 {}
N 320 -410 320 -350 {}
N 320 -290 320 -230 {}
N 320 -230 760 -230 {}
N 760 -230 1100 -230 {}
N 320 -230 320 -170 {}
N 760 -230 760 -170 {}
N 320 -110 320 0 {}
N 320 -140 360 -140 {}
N 360 -140 360 0 {}
N 760 -110 760 0 {}
N 760 -140 800 -140 {}
N 800 -140 800 0 {}
N 100 -440 200 -440 {}
N 200 -440 280 -440 {}
N 200 -440 200 -60 {}
N 200 -60 700 -60 {}
N 700 -140 700 -60 {}
N 700 -140 720 -140 {}
N 100 -320 240 -320 {}
N 240 -320 280 -320 {}
N 240 -320 240 -140 {}
N 240 -140 280 -140 {}
N 1100 -980 1100 -230 {}
N 1100 -980 1280 -980 {}
N 1100 -230 1100 -60 {}
N 1100 -60 1180 -60 {}
N 1320 -1100 1320 -1010 {}
N 1320 -980 1360 -980 {}
N 1360 -1100 1360 -980 {}
N 1320 -950 1320 -300 {}
N 1220 -120 1220 -90 {}
N 1220 -30 1220 0 {}
N 1220 -60 1260 -60 {}
N 1260 -60 1260 0 {}
N 1720 -300 1720 -230 {}
N 1720 -170 1720 -120 {}
N 1720 -200 1740 -200 {}
N 1740 -200 1740 0 {}
N 1680 -860 1680 -200 {}
N 100 -860 1680 -860 {}
N 1680 -860 3440 -860 {}
N 2180 -300 2180 -230 {}
N 2180 -170 2180 -120 {}
N 2180 -200 2200 -200 {}
N 2200 -200 2200 0 {}
N 2140 -740 2140 -200 {}
N 100 -740 2140 -740 {}
N 2140 -740 3440 -740 {}
N 2640 -300 2640 -230 {}
N 2640 -170 2640 -120 {}
N 2640 -200 2660 -200 {}
N 2660 -200 2660 0 {}
N 2600 -620 2600 -200 {}
N 100 -620 2600 -620 {}
N 2600 -620 3440 -620 {}
N 3100 -300 3100 -230 {}
N 3100 -170 3100 -120 {}
N 3100 -200 3120 -200 {}
N 3120 -200 3120 0 {}
N 3060 -500 3060 -200 {}
N 100 -500 3060 -500 {}
N 3060 -500 3440 -500 {}
N 3480 -1100 3480 -890 {}
N 3480 -860 3520 -860 {}
N 3520 -1100 3520 -860 {}
N 3480 -830 3480 -770 {}
N 3480 -740 3520 -740 {}
N 3520 -860 3520 -740 {}
N 3480 -710 3480 -650 {}
N 3480 -620 3520 -620 {}
N 3520 -740 3520 -620 {}
N 3480 -590 3480 -530 {}
N 3480 -500 3520 -500 {}
N 3520 -620 3520 -500 {}
N 3480 -470 3480 -410 {}
N 3480 -380 3520 -380 {}
N 3520 -500 3520 -380 {}
N 3480 -350 3480 -300 {}
N 3620 -300 3620 -230 {}
N 3620 -170 3620 -120 {}
N 3620 -200 3640 -200 {}
N 3640 -200 3640 0 {}
N 1320 -300 1720 -300 {}
N 1720 -300 2180 -300 {}
N 2180 -300 2640 -300 {}
N 2640 -300 3100 -300 {}
N 3100 -300 3480 -300 {}
N 3480 -300 3620 -300 {}
N 3620 -300 3940 -300 {}
N 1220 -120 1720 -120 {}
N 1720 -120 2180 -120 {}
N 2180 -120 2640 -120 {}
N 2640 -120 3100 -120 {}
N 3100 -120 3620 -120 {}
N 3940 -380 3940 -300 {}
N 3940 -540 3940 -380 {}
N 3940 -540 3980 -540 {}
N 3940 -380 3980 -380 {}
N 4020 -1100 4020 -570 {}
N 4020 -540 4060 -540 {}
N 4060 -1100 4060 -540 {}
N 4020 -350 4020 0 {}
N 4020 -380 4060 -380 {}
N 4060 -380 4060 0 {}
N 4020 -510 4020 -460 {}
N 4020 -460 4020 -410 {}
N 4020 -460 4300 -460 {}
N 4300 -460 4600 -460 {}
N 4300 -460 4300 -260 {}
N 3560 -260 4300 -260 {}
N 3400 -260 3560 -260 {}
N 3400 -380 3400 -260 {}
N 3400 -380 3440 -380 {}
N 3560 -260 3560 -200 {}
N 3560 -200 3580 -200 {}
N 60 -1100 320 -1100 {}
N 320 -1100 1320 -1100 {}
N 1320 -1100 1360 -1100 {}
N 1360 -1100 3480 -1100 {}
N 3480 -1100 3520 -1100 {}
N 3520 -1100 4020 -1100 {}
N 4020 -1100 4060 -1100 {}
N 4060 -1100 4100 -1100 {}
N 60 0 320 0 {}
N 320 0 360 0 {}
N 360 0 760 0 {}
N 760 0 800 0 {}
N 800 0 1220 0 {}
N 1220 0 1260 0 {}
N 1260 0 1740 0 {}
N 1740 0 2200 0 {}
N 2200 0 2660 0 {}
N 2660 0 3120 0 {}
N 3120 0 3640 0 {}
N 3640 0 4020 0 {}
N 4020 0 4060 0 {}
N 4060 0 4100 0 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -440 0 0 {name=MEP1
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
C {sky130_fd_pr/pfet_01v8.sym} 300 -320 0 0 {name=MEP2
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
C {sky130_fd_pr/nfet_01v8.sym} 300 -140 0 0 {name=MEN1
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
C {sky130_fd_pr/nfet_01v8.sym} 740 -140 0 0 {name=MEN2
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
C {sky130_fd_pr/pfet_01v8.sym} 1300 -980 0 0 {name=MPEN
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 -60 0 0 {name=MNEN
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
C {sky130_fd_pr/nfet_01v8.sym} 1700 -200 0 0 {name=MNWL0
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
C {sky130_fd_pr/nfet_01v8.sym} 2160 -200 0 0 {name=MNWL1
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
C {sky130_fd_pr/nfet_01v8.sym} 2620 -200 0 0 {name=MNWL2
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
C {sky130_fd_pr/nfet_01v8.sym} 3080 -200 0 0 {name=MNWL3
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
C {sky130_fd_pr/nfet_01v8.sym} 3600 -200 0 0 {name=MNH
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
C {sky130_fd_pr/pfet_01v8.sym} 3460 -860 0 0 {name=MP0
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
C {sky130_fd_pr/pfet_01v8.sym} 3460 -740 0 0 {name=MP1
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
C {sky130_fd_pr/pfet_01v8.sym} 3460 -620 0 0 {name=MP2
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
C {sky130_fd_pr/pfet_01v8.sym} 3460 -500 0 0 {name=MP3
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
C {sky130_fd_pr/pfet_01v8.sym} 3460 -380 0 0 {name=MPH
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
C {sky130_fd_pr/pfet_01v8.sym} 4000 -540 0 0 {name=MPE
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
C {sky130_fd_pr/nfet_01v8.sym} 4000 -380 0 0 {name=MNE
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
C {devices/ipin.sym} 100 -860 0 0 {name=p0 lab=WL0}
C {devices/ipin.sym} 100 -740 0 0 {name=p1 lab=WL1}
C {devices/ipin.sym} 100 -620 0 0 {name=p2 lab=WL2}
C {devices/ipin.sym} 100 -500 0 0 {name=p3 lab=WL3}
C {devices/ipin.sym} 100 -440 0 0 {name=p4 lab=PH_B}
C {devices/ipin.sym} 100 -320 0 0 {name=p5 lab=IDLE}
C {devices/opin.sym} 4600 -460 0 0 {name=p20 lab=END}
C {devices/iopin.sym} 60 -1100 0 0 {name=p21 lab=VDD}
C {devices/iopin.sym} 60 0 0 0 {name=p22 lab=VSS}
