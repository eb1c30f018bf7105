v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {isolation 0.42/0.15, minimum for
a light load on SAE and DL, as the
input gates draw no current; SAE
cuts the amplifier off the bitlines,
so its kickback stays on the gates} 40 -720 0 0 0.2 0.2 {}
T {isolation, matches MISL} 40 -400 0 0 0.2 0.2 {}
T {tail 0.84/0.15, light SAE load, the access at ss has room for its delay} 1060 -300 0 0 0.2 0.2 {}
T {input 4.0/0.5, 2 um2 for offset, two fingers so PL carries one drain strip} 230 -440 0 0 0.2 0.2 {}
T {input, matches MIL} 1310 -440 0 0 0.2 0.2 {}
T {latch NMOS 2.5/0.15 in two fingers, short to cut the gate load on each output, sets most of the latch's share of the offset} 280 -700 0 0 0.2 0.2 {}
T {latch NMOS, matches MNL} 1060 -630 0 0 0.2 0.2 {}
T {latch PMOS 1.0/0.15 in two fingers, restores the winning side only and lightens both outputs} 460 -980 0 0 0.2 0.2 {}
T {latch PMOS, matches MPL} 1060 -870 0 0 0.2 0.2 {}
T {output reset 0.42/0.15, minimum for a light SAE load} 360 -890 0 0 0.2 0.2 {}
T {output reset, matches MRL} 1540 -880 0 0 0.2 0.2 {}
T {no inner reset, PL and PR precharge to VDD - Vt through the latch NMOS} 250 -640 0 0 0.2 0.2 {}
T {set NAND 0.42, a wider pull-up here loads OUTL by the latch state and adds hysteresis} 1760 -1080 0 0 0.2 0.2 {}
T {set NAND feedback, as MSP1} 2000 -1040 0 0 0.2 0.2 {}
T {set NAND, OUTL at the bottom so its gate load ignores the latch state} 1960 -440 0 0 0.2 0.2 {}
T {set NAND, feedback on top} 1960 -580 0 0 0.2 0.2 {}
T {reset NAND, matches set NAND} 2360 -1080 0 0 0.2 0.2 {}
T {reset NAND, matches set NAND} 2480 -880 0 0 0.2 0.2 {}
T {reset NAND, matches set NAND} 2380 -500 0 0 0.2 0.2 {}
T {reset NAND feedback 0.84, pulls LATCH_B low first at power-up so Q settles high at once} 2380 -640 0 0 0.2 0.2 {}
T {output buffer 0.42, minimum, Q rises in about 190 ps into 10 fF} 2940 -500 0 0 0.2 0.2 {}
T {output buffer pull-up 0.84, twice the NMOS} 2940 -800 0 0 0.2 0.2 {}
N 760 -850 760 -1000 {}
N 760 -790 760 -760 {}
N 760 -760 760 -720 {}
N 760 -720 760 -690 {}
N 760 -630 760 -540 {}
N 760 -540 760 -510 {}
N 760 -450 760 -400 {}
N 1260 -850 1260 -1000 {}
N 1260 -790 1260 -760 {}
N 1260 -760 1260 -720 {}
N 1260 -720 1260 -690 {}
N 1260 -630 1260 -540 {}
N 1260 -540 1260 -510 {}
N 1260 -450 1260 -400 {}
N 760 -400 1010 -400 {}
N 1010 -400 1260 -400 {}
N 1010 -350 1010 -400 {}
N 800 -820 800 -760 {}
N 800 -760 800 -660 {}
N 1220 -820 1220 -760 {}
N 1220 -760 1220 -660 {}
N 760 -720 880 -720 {}
N 880 -720 1140 -760 {}
N 1140 -760 1220 -760 {}
N 1260 -720 1140 -720 {}
N 1140 -720 880 -760 {}
N 880 -760 800 -760 {}
N 760 -820 700 -820 {}
N 700 -820 700 -1000 {}
N 1260 -820 1320 -820 {}
N 1320 -820 1320 -1000 {}
N 760 -480 800 -480 {}
N 800 -480 1050 -480 {}
N 1050 -480 1220 -480 {}
N 1220 -480 1260 -480 {}
N 760 -660 700 -660 {}
N 700 -660 700 -580 {}
N 700 -580 800 -580 {}
N 800 -580 800 -480 {}
N 1260 -660 1320 -660 {}
N 1320 -660 1320 -580 {}
N 1320 -580 1220 -580 {}
N 1220 -580 1220 -480 {}
N 1050 -480 1050 -320 {}
N 1050 -320 1010 -320 {}
N 1050 -320 1050 -260 {}
N 1050 -260 1010 -260 {}
N 1010 -290 1010 -260 {}
N 40 -480 220 -480 {}
N 220 -480 220 -530 {}
N 220 -590 220 -620 {}
N 220 -620 660 -620 {}
N 660 -620 660 -480 {}
N 660 -480 720 -480 {}
N 40 -220 220 -220 {}
N 220 -220 220 -270 {}
N 220 -330 220 -360 {}
N 220 -360 400 -360 {}
N 400 -360 400 -220 {}
N 400 -220 1400 -220 {}
N 1400 -220 1400 -480 {}
N 1400 -480 1300 -480 {}
N 40 -160 120 -160 {}
N 120 -160 520 -160 {}
N 120 -160 120 -300 {}
N 120 -300 120 -560 {}
N 120 -560 180 -560 {}
N 120 -300 180 -300 {}
N 520 -160 940 -160 {}
N 940 -160 1500 -160 {}
N 1500 -160 1500 -580 {}
N 1500 -580 1500 -840 {}
N 1500 -840 1460 -840 {}
N 520 -160 520 -580 {}
N 520 -580 520 -840 {}
N 520 -840 560 -840 {}
N 940 -160 940 -320 {}
N 940 -320 970 -320 {}
N 600 -870 600 -900 {}
N 600 -900 600 -1000 {}
N 600 -810 600 -760 {}
N 600 -760 760 -760 {}
N 600 -840 640 -840 {}
N 640 -840 640 -900 {}
N 640 -900 600 -900 {}
N 1420 -870 1420 -900 {}
N 1420 -900 1420 -1000 {}
N 1420 -810 1420 -760 {}
N 1420 -760 1260 -760 {}
N 1420 -840 1380 -840 {}
N 1380 -840 1380 -900 {}
N 1380 -900 1420 -900 {}
N 1900 -870 1900 -900 {}
N 1900 -900 1900 -1000 {}
N 1900 -810 1900 -760 {}
N 1900 -840 1940 -840 {}
N 1940 -840 1940 -900 {}
N 1940 -900 1900 -900 {}
N 2080 -870 2080 -900 {}
N 2080 -900 2080 -1000 {}
N 2080 -810 2080 -760 {}
N 2080 -840 2040 -840 {}
N 2040 -840 2040 -900 {}
N 2040 -900 2080 -900 {}
N 2460 -870 2460 -900 {}
N 2460 -900 2460 -1000 {}
N 2460 -810 2460 -760 {}
N 2460 -840 2500 -840 {}
N 2500 -840 2500 -900 {}
N 2500 -900 2460 -900 {}
N 2320 -870 2320 -900 {}
N 2320 -900 2320 -1000 {}
N 2320 -810 2320 -760 {}
N 2320 -840 2360 -840 {}
N 2360 -840 2360 -900 {}
N 2360 -900 2320 -900 {}
N 1900 -630 1900 -760 {}
N 1900 -570 1900 -490 {}
N 1900 -430 1900 -400 {}
N 1900 -400 1900 -100 {}
N 1900 -600 1940 -600 {}
N 1940 -600 1940 -460 {}
N 1940 -460 1900 -460 {}
N 1940 -460 1940 -400 {}
N 1940 -400 1900 -400 {}
N 2320 -630 2320 -760 {}
N 2320 -570 2320 -490 {}
N 2320 -430 2320 -400 {}
N 2320 -400 2320 -100 {}
N 2320 -600 2360 -600 {}
N 2360 -600 2360 -460 {}
N 2360 -460 2320 -460 {}
N 2360 -460 2360 -400 {}
N 2360 -400 2320 -400 {}
N 1900 -760 2080 -760 {}
N 2080 -760 2240 -760 {}
N 2320 -760 2380 -760 {}
N 2380 -760 2460 -760 {}
N 2460 -760 2800 -760 {}
N 1220 -820 1220 -940 {}
N 1220 -940 1820 -940 {}
N 1820 -940 1820 -840 {}
N 1820 -840 1820 -460 {}
N 1820 -460 1860 -460 {}
N 1820 -840 1860 -840 {}
N 1420 -760 1700 -760 {}
N 1700 -760 1700 -300 {}
N 1700 -300 2260 -300 {}
N 2260 -300 2400 -300 {}
N 2400 -300 2400 -840 {}
N 2400 -840 2420 -840 {}
N 2260 -300 2260 -460 {}
N 2260 -460 2280 -460 {}
N 2240 -760 2240 -600 {}
N 2240 -600 2280 -600 {}
N 2240 -760 2240 -840 {}
N 2240 -840 2280 -840 {}
N 2380 -760 2380 -960 {}
N 2380 -960 2160 -960 {}
N 2160 -960 2160 -840 {}
N 2160 -840 2120 -840 {}
N 2160 -840 2160 -680 {}
N 2160 -680 1840 -680 {}
N 1840 -680 1840 -600 {}
N 1840 -600 1860 -600 {}
N 2840 -760 2800 -760 {}
N 2800 -760 2800 -520 {}
N 2800 -520 2840 -520 {}
N 2880 -730 2880 -640 {}
N 2880 -640 2880 -550 {}
N 2880 -640 3100 -640 {}
N 2880 -790 2880 -820 {}
N 2880 -820 2880 -1000 {}
N 2880 -760 2920 -760 {}
N 2920 -760 2920 -820 {}
N 2920 -820 2880 -820 {}
N 2880 -490 2880 -460 {}
N 2880 -460 2880 -100 {}
N 2880 -520 2920 -520 {}
N 2920 -520 2920 -460 {}
N 2920 -460 2880 -460 {}
N 440 -1000 600 -1000 {}
N 220 -560 260 -560 {}
N 220 -300 260 -300 {}
N 260 -300 260 -560 {}
N 260 -560 260 -1000 {}
N 260 -1000 440 -1000 {}
N 600 -1000 700 -1000 {}
N 700 -1000 760 -1000 {}
N 760 -1000 1260 -1000 {}
N 1260 -1000 1320 -1000 {}
N 1320 -1000 1420 -1000 {}
N 1420 -1000 1580 -1000 {}
N 1580 -1000 1900 -1000 {}
N 1900 -1000 2080 -1000 {}
N 2080 -1000 2320 -1000 {}
N 2320 -1000 2460 -1000 {}
N 2460 -1000 2880 -1000 {}
N 440 -1060 440 -1000 {}
N 1050 -100 1900 -100 {}
N 1900 -100 2320 -100 {}
N 2320 -100 2880 -100 {}
N 1050 -260 1050 -100 {}
N 1050 -40 1050 -100 {}
C {devices/ipin.sym} 40 -480 0 0 {name=p1 lab=DL}
C {devices/ipin.sym} 40 -220 0 0 {name=p2 lab=DLB}
C {devices/ipin.sym} 40 -160 0 0 {name=p3 lab=SAE}
C {devices/opin.sym} 3100 -640 0 0 {name=p4 lab=Q}
C {devices/iopin.sym} 440 -1060 3 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 1050 -40 1 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 990 -320 0 0 {name=MT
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
C {sky130_fd_pr/nfet_01v8.sym} 740 -480 0 0 {name=MIL
L=0.5
W=4.0
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 1280 -480 0 1 {name=MIR
L=0.5
W=4.0
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 780 -660 0 1 {name=MNL
L=0.15
W=2.5
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 1240 -660 0 0 {name=MNR
L=0.15
W=2.5
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 780 -820 0 1 {name=MPL
L=0.15
W=1.0
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 1240 -820 0 0 {name=MPR
L=0.15
W=1.0
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 580 -840 0 0 {name=MRL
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
C {sky130_fd_pr/pfet_01v8.sym} 200 -560 0 0 {name=MISL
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
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MISR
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
C {sky130_fd_pr/pfet_01v8.sym} 1440 -840 0 1 {name=MRR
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
C {sky130_fd_pr/pfet_01v8.sym} 1880 -840 0 0 {name=MSP1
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
C {sky130_fd_pr/pfet_01v8.sym} 2100 -840 0 1 {name=MSP2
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
C {sky130_fd_pr/nfet_01v8.sym} 1880 -460 0 0 {name=MSN1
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
C {sky130_fd_pr/nfet_01v8.sym} 1880 -600 0 0 {name=MSN2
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
C {sky130_fd_pr/pfet_01v8.sym} 2440 -840 0 0 {name=MQP1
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
C {sky130_fd_pr/pfet_01v8.sym} 2300 -840 0 0 {name=MQP2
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
C {sky130_fd_pr/nfet_01v8.sym} 2300 -460 0 0 {name=MQN1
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
C {sky130_fd_pr/nfet_01v8.sym} 2300 -600 0 0 {name=MQN2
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
C {sky130_fd_pr/nfet_01v8.sym} 2860 -520 0 0 {name=MBN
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
C {sky130_fd_pr/pfet_01v8.sym} 2860 -760 0 0 {name=MBP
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
C {devices/lab_wire.sym} 2000 -760 0 0 {name=l1 sig_type=std_logic lab=LATCH}
C {devices/lab_wire.sym} 2600 -760 0 0 {name=l2 sig_type=std_logic lab=LATCH_B}
C {devices/lab_wire.sym} 760 -540 0 0 {name=l3 sig_type=std_logic lab=PL}
C {devices/lab_wire.sym} 1260 -540 0 0 {name=l4 sig_type=std_logic lab=PR}
C {devices/lab_wire.sym} 1010 -400 0 0 {name=l5 sig_type=std_logic lab=TAIL}
C {devices/lab_wire.sym} 660 -620 0 0 {name=l6 sig_type=std_logic lab=INL}
C {devices/lab_wire.sym} 400 -360 0 0 {name=l7 sig_type=std_logic lab=INR}
