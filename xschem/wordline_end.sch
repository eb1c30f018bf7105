v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {MQN1 0.42/0.15: minimum, RWLEN drives four of these} 240 510 0 0 0.15 0.15 {}
T {MQP1 0.42/0.15: minimum on RWLEN} 440 540 0 0 0.15 0.15 {}
T {MQP2 0.42/0.15: IDLE rises after CLK falls, untimed} 640 570 0 0 0.15 0.15 {}
T {MQN2 0.42/0.15: minimum on ARM} 840 600 0 0 0.15 0.15 {}
T {MEP1 1.0/0.15: EN is up before any wordline rises} 1040 510 0 0 0.15 0.15 {}
T {MEP2 1.0/0.15: as MEP1} 1240 540 0 0 0.15 0.15 {}
T {MEN1 0.42/0.15: EN falls after CLK, untimed} 1440 570 0 0 0.15 0.15 {}
T {MEN2 0.42/0.15: keeps EN low in the three idle groups} 1640 600 0 0 0.15 0.15 {}
T {MPEN 0.42/0.15: clears END_B once the read ends} 1840 510 0 0 0.15 0.15 {}
T {MNEN 8.0/0.15: wide foot, so the wordline device sets the trip} 2040 540 0 0 0.15 0.15 {}
T {MNWL0 3.0/0.15: wide, to trip early on the rising row, 4.5 fF on it} 2240 570 0 0 0.15 0.15 {}
T {MNWL1 3.0/0.15: as MNWL0} 2440 600 0 0 0.15 0.15 {}
T {MNWL2 3.0/0.15: as MNWL0} 2640 510 0 0 0.15 0.15 {}
T {MNWL3 3.0/0.15: as MNWL0} 2840 540 0 0 0.15 0.15 {}
T {MNH 0.42/0.15: holds END_B low after the row falls} 3040 570 0 0 0.15 0.15 {}
T {MP0 0.42/0.15: weak stack holds END_B high} 3240 600 0 0 0.15 0.15 {}
T {MP1 0.42/0.15: as MP0, light on the rows} 3440 510 0 0 0.15 0.15 {}
T {MP2 0.42/0.15: as MP0} 3640 540 0 0 0.15 0.15 {}
T {MP3 0.42/0.15: as MP0} 3840 570 0 0 0.15 0.15 {}
T {MPH 0.42/0.15: opens the stack once END is up} 4040 600 0 0 0.15 0.15 {}
T {MPE 7.0/0.15: raises END on four row gates, the PMOS edge} 4240 510 0 0 0.15 0.15 {}
T {MNE 0.42/0.15: END falls after CLK, untimed; small, no crowbar as END_B falls} 4440 540 0 0 0.15 0.15 {}
T {END = (RWLEN or ARM) and not PH_B and (a wordline of the group up, or END)} 100 -800 0 0 0.25 0.25 {}
T {set in a read once the row has nearly risen, held by ARM until CLK falls} 100 -770 0 0 0.25 0.25 {}
N 280 0 280 -100 {}
N 480 0 480 -100 {}
N 100 -100 280 -100 {}
N 280 -100 480 -100 {}
N 320 -30 320 -130 {}
N 720 30 720 100 {}
N 920 -30 920 -130 {}
N 1280 0 1280 -130 {}
N 1480 0 1480 -130 {}
N 4740 -130 4740 100 {}
N 320 -130 920 -130 {}
N 920 -130 1280 -130 {}
N 1280 -130 1480 -130 {}
N 1480 -130 4740 -130 {}
N 720 100 4740 100 {}
N 320 30 320 470 {}
N 920 30 920 470 {}
N 1520 30 1520 470 {}
N 1720 30 1720 470 {}
N 2120 30 2120 470 {}
N 4520 30 4520 470 {}
N 520 -30 520 -680 {}
N 1120 -30 1120 -680 {}
N 1920 -30 1920 -680 {}
N 3320 -30 3320 -680 {}
N 4320 -30 4320 -680 {}
N 520 30 520 130 {}
N 720 -30 720 -160 {}
N 4780 -160 4780 130 {}
N 720 -160 4780 -160 {}
N 520 130 4780 130 {}
N 680 0 680 -190 {}
N 880 0 880 -190 {}
N 100 -190 680 -190 {}
N 680 -190 880 -190 {}
N 1080 0 1080 -220 {}
N 1680 0 1680 -220 {}
N 100 -220 1080 -220 {}
N 1080 -220 1680 -220 {}
N 1120 30 1120 160 {}
N 1320 -30 1320 -250 {}
N 4820 -250 4820 160 {}
N 1320 -250 4820 -250 {}
N 1120 160 4820 160 {}
N 1320 30 1320 190 {}
N 1520 -30 1520 -280 {}
N 1720 -30 1720 -280 {}
N 1880 0 1880 -280 {}
N 2080 0 2080 -280 {}
N 4860 -280 4860 190 {}
N 1520 -280 1720 -280 {}
N 1720 -280 1880 -280 {}
N 1880 -280 2080 -280 {}
N 2080 -280 4860 -280 {}
N 1320 190 4860 190 {}
N 1920 30 1920 220 {}
N 2320 -30 2320 -310 {}
N 2520 -30 2520 -310 {}
N 2720 -30 2720 -310 {}
N 2920 -30 2920 -310 {}
N 3120 -30 3120 -310 {}
N 4120 30 4120 220 {}
N 4280 0 4280 -310 {}
N 4480 0 4480 -310 {}
N 4900 -310 4900 220 {}
N 2320 -310 2520 -310 {}
N 2520 -310 2720 -310 {}
N 2720 -310 2920 -310 {}
N 2920 -310 3120 -310 {}
N 3120 -310 4280 -310 {}
N 4280 -310 4480 -310 {}
N 4480 -310 4900 -310 {}
N 1920 220 4120 220 {}
N 4120 220 4900 220 {}
N 2120 -30 2120 -340 {}
N 2320 30 2320 250 {}
N 2520 30 2520 250 {}
N 2720 30 2720 250 {}
N 2920 30 2920 250 {}
N 3120 30 3120 250 {}
N 4940 -340 4940 250 {}
N 2120 -340 4940 -340 {}
N 2320 250 2520 250 {}
N 2520 250 2720 250 {}
N 2720 250 2920 250 {}
N 2920 250 3120 250 {}
N 3120 250 4940 250 {}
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
N 100 -430 2680 -430 {}
N 2680 -430 3680 -430 {}
N 2880 0 2880 -460 {}
N 3880 0 3880 -460 {}
N 100 -460 2880 -460 {}
N 2880 -460 3880 -460 {}
N 3080 0 3080 -490 {}
N 4080 0 4080 -490 {}
N 4320 30 4320 280 {}
N 4520 -30 4520 -490 {}
N 4980 -490 4980 280 {}
N 3080 -490 4080 -490 {}
N 4080 -490 4520 -490 {}
N 4520 -490 4980 -490 {}
N 4980 -490 5300 -490 {}
N 4320 280 4980 280 {}
N 3320 30 3320 310 {}
N 3520 -30 3520 -520 {}
N 5020 -520 5020 310 {}
N 3520 -520 5020 -520 {}
N 3320 310 5020 310 {}
N 3520 30 3520 340 {}
N 3720 -30 3720 -550 {}
N 5060 -550 5060 340 {}
N 3720 -550 5060 -550 {}
N 3520 340 5060 340 {}
N 3720 30 3720 370 {}
N 3920 -30 3920 -580 {}
N 5100 -580 5100 370 {}
N 3920 -580 5100 -580 {}
N 3720 370 5100 370 {}
N 3920 30 3920 400 {}
N 4120 -30 4120 -610 {}
N 5140 -610 5140 400 {}
N 4120 -610 5140 -610 {}
N 3920 400 5140 400 {}
N 320 0 360 0 {}
N 360 0 360 470 {}
N 520 0 560 0 {}
N 560 0 560 -680 {}
N 720 0 760 0 {}
N 760 0 760 -680 {}
N 920 0 960 0 {}
N 960 0 960 470 {}
N 1120 0 1160 0 {}
N 1160 0 1160 -680 {}
N 1320 0 1360 0 {}
N 1360 0 1360 -680 {}
N 1520 0 1560 0 {}
N 1560 0 1560 470 {}
N 1720 0 1760 0 {}
N 1760 0 1760 470 {}
N 1920 0 1960 0 {}
N 1960 0 1960 -680 {}
N 2120 0 2160 0 {}
N 2160 0 2160 470 {}
N 2320 0 2360 0 {}
N 2360 0 2360 470 {}
N 2520 0 2560 0 {}
N 2560 0 2560 470 {}
N 2720 0 2760 0 {}
N 2760 0 2760 470 {}
N 2920 0 2960 0 {}
N 2960 0 2960 470 {}
N 3120 0 3160 0 {}
N 3160 0 3160 470 {}
N 3320 0 3360 0 {}
N 3360 0 3360 -680 {}
N 3520 0 3560 0 {}
N 3560 0 3560 -680 {}
N 3720 0 3760 0 {}
N 3760 0 3760 -680 {}
N 3920 0 3960 0 {}
N 3960 0 3960 -680 {}
N 4120 0 4160 0 {}
N 4160 0 4160 -680 {}
N 4320 0 4360 0 {}
N 4360 0 4360 -680 {}
N 4520 0 4560 0 {}
N 4560 0 4560 470 {}
N 60 -680 520 -680 {}
N 520 -680 560 -680 {}
N 560 -680 760 -680 {}
N 760 -680 1120 -680 {}
N 1120 -680 1160 -680 {}
N 1160 -680 1360 -680 {}
N 1360 -680 1920 -680 {}
N 1920 -680 1960 -680 {}
N 1960 -680 3320 -680 {}
N 3320 -680 3360 -680 {}
N 3360 -680 3560 -680 {}
N 3560 -680 3760 -680 {}
N 3760 -680 3960 -680 {}
N 3960 -680 4160 -680 {}
N 4160 -680 4320 -680 {}
N 4320 -680 4360 -680 {}
N 4360 -680 5200 -680 {}
N 60 470 320 470 {}
N 320 470 360 470 {}
N 360 470 920 470 {}
N 920 470 960 470 {}
N 960 470 1520 470 {}
N 1520 470 1560 470 {}
N 1560 470 1720 470 {}
N 1720 470 1760 470 {}
N 1760 470 2120 470 {}
N 2120 470 2160 470 {}
N 2160 470 2360 470 {}
N 2360 470 2560 470 {}
N 2560 470 2760 470 {}
N 2760 470 2960 470 {}
N 2960 470 3160 470 {}
N 3160 470 4520 470 {}
N 4520 470 4560 470 {}
N 4560 470 5200 470 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MEP1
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
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MEP2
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
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MEN1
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
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MEN2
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
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MPEN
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
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MNEN
L=0.15
W=8.0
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
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=MNWL0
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
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MNWL1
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
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=MNWL2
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
C {sky130_fd_pr/nfet_01v8.sym} 2900 0 0 0 {name=MNWL3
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
C {sky130_fd_pr/nfet_01v8.sym} 3100 0 0 0 {name=MNH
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
C {sky130_fd_pr/pfet_01v8.sym} 3300 0 0 0 {name=MP0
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
C {sky130_fd_pr/pfet_01v8.sym} 3500 0 0 0 {name=MP1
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
C {sky130_fd_pr/pfet_01v8.sym} 3700 0 0 0 {name=MP2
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
C {sky130_fd_pr/pfet_01v8.sym} 3900 0 0 0 {name=MP3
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
C {sky130_fd_pr/pfet_01v8.sym} 4100 0 0 0 {name=MPH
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
C {sky130_fd_pr/pfet_01v8.sym} 4300 0 0 0 {name=MPE
L=0.15
W=7.0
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
C {sky130_fd_pr/nfet_01v8.sym} 4500 0 0 0 {name=MNE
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
C {devices/ipin.sym} 100 -370 0 0 {name=p0 lab=WL0}
C {devices/ipin.sym} 100 -400 0 0 {name=p1 lab=WL1}
C {devices/ipin.sym} 100 -430 0 0 {name=p2 lab=WL2}
C {devices/ipin.sym} 100 -460 0 0 {name=p3 lab=WL3}
C {devices/ipin.sym} 100 -220 0 0 {name=p4 lab=PH_B}
C {devices/ipin.sym} 100 -100 0 0 {name=p5 lab=RWLEN}
C {devices/ipin.sym} 100 -190 0 0 {name=p6 lab=ARM}
C {devices/opin.sym} 5300 -490 0 0 {name=p20 lab=END}
C {devices/iopin.sym} 60 -680 0 0 {name=p21 lab=VDD}
C {devices/iopin.sym} 60 470 0 0 {name=p22 lab=VSS}
