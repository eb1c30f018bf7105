v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -800 0 0 {name=p1 lab=A0}
C {devices/ipin.sym} 0 -780 0 0 {name=p2 lab=A1}
C {devices/opin.sym} 0 -760 0 0 {name=p3 lab=P0_B}
C {devices/opin.sym} 0 -740 0 0 {name=p4 lab=P1_B}
C {devices/opin.sym} 0 -720 0 0 {name=p5 lab=P2_B}
C {devices/opin.sym} 0 -700 0 0 {name=p6 lab=P3_B}
C {devices/iopin.sym} 0 -680 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} 0 -660 0 0 {name=p8 lab=VSS}
C {devices/ipin.sym} 0 -640 0 0 {name=p9 lab=EN}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=MPIA0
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
C {devices/lab_pin.sym} 220 -570 0 0 {name=l1 sig_type=std_logic lab=A0_B}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l2 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 220 -630 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {input inverter, drives two NAND inputs} 140 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -600 0 0 {name=MNIA0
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
C {devices/lab_pin.sym} 520 -630 0 0 {name=l5 sig_type=std_logic lab=A0_B}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l6 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 520 -570 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -600 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {input inverter, minimum NMOS} 440 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=MPIA1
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
C {devices/lab_pin.sym} 820 -570 0 0 {name=l9 sig_type=std_logic lab=A1_B}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l10 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 820 -630 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -600 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {input inverter, drives two NAND inputs} 740 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -600 0 0 {name=MNIA1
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
C {devices/lab_pin.sym} 1120 -630 0 0 {name=l13 sig_type=std_logic lab=A1_B}
C {devices/lab_pin.sym} 1080 -600 0 0 {name=l14 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 1120 -570 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 -600 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {input inverter, minimum NMOS} 1040 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -600 0 0 {name=MPA0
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
C {sky130_fd_pr/pfet_01v8.sym} 2000 -600 0 0 {name=MPE0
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
C {devices/lab_pin.sym} 2020 -570 0 0 {name=l81 sig_type=std_logic lab=P0_B}
C {devices/lab_pin.sym} 1980 -600 0 0 {name=l82 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2020 -630 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 -600 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {enable pull-up, one per output} 1940 -550 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -570 0 0 {name=l17 sig_type=std_logic lab=P0_B}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l18 sig_type=std_logic lab=A0_B}
C {devices/lab_pin.sym} 1420 -630 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -600 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {pull-up for four row gates and 6 fF of wire} 1340 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -600 0 0 {name=MPB0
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
C {devices/lab_pin.sym} 1720 -570 0 0 {name=l21 sig_type=std_logic lab=P0_B}
C {devices/lab_pin.sym} 1680 -600 0 0 {name=l22 sig_type=std_logic lab=A1_B}
C {devices/lab_pin.sym} 1720 -630 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 -600 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {pull-up for four row gates and 6 fF of wire} 1640 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -350 0 0 {name=MNA0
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
C {sky130_fd_pr/nfet_01v8.sym} 2300 -600 0 0 {name=MNE0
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
C {devices/lab_pin.sym} 2320 -630 0 0 {name=l85 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 2280 -600 0 0 {name=l86 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2320 -570 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 -600 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {enable at the foot of the stack} 2240 -550 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -380 0 0 {name=l25 sig_type=std_logic lab=P0_B}
C {devices/lab_pin.sym} 180 -350 0 0 {name=l26 sig_type=std_logic lab=A0_B}
C {devices/lab_pin.sym} 220 -320 0 0 {name=l27 sig_type=std_logic lab=S0}
C {devices/lab_pin.sym} 220 -350 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {stack of three at 1.26, the pull-down of the old pair} 140 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -350 0 0 {name=MNB0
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
C {devices/lab_pin.sym} 520 -380 0 0 {name=l29 sig_type=std_logic lab=S0}
C {devices/lab_pin.sym} 480 -350 0 0 {name=l30 sig_type=std_logic lab=A1_B}
C {devices/lab_pin.sym} 520 -320 0 0 {name=l31 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 520 -350 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {stack of three at 1.26, the pull-down of the old pair} 440 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -350 0 0 {name=MPA1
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
C {sky130_fd_pr/pfet_01v8.sym} 2000 -350 0 0 {name=MPE1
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
C {devices/lab_pin.sym} 2020 -320 0 0 {name=l89 sig_type=std_logic lab=P1_B}
C {devices/lab_pin.sym} 1980 -350 0 0 {name=l90 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2020 -380 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 -350 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {enable pull-up, one per output} 1940 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -320 0 0 {name=l33 sig_type=std_logic lab=P1_B}
C {devices/lab_pin.sym} 780 -350 0 0 {name=l34 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 820 -380 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -350 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {pull-up for four row gates and 6 fF of wire} 740 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -350 0 0 {name=MPB1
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
C {devices/lab_pin.sym} 1120 -320 0 0 {name=l37 sig_type=std_logic lab=P1_B}
C {devices/lab_pin.sym} 1080 -350 0 0 {name=l38 sig_type=std_logic lab=A1_B}
C {devices/lab_pin.sym} 1120 -380 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 -350 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {pull-up for four row gates and 6 fF of wire} 1040 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -350 0 0 {name=MNA1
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
C {sky130_fd_pr/nfet_01v8.sym} 2300 -350 0 0 {name=MNE1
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
C {devices/lab_pin.sym} 2320 -380 0 0 {name=l93 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 2280 -350 0 0 {name=l94 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2320 -320 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 -350 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {enable at the foot of the stack} 2240 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -380 0 0 {name=l41 sig_type=std_logic lab=P1_B}
C {devices/lab_pin.sym} 1380 -350 0 0 {name=l42 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 1420 -320 0 0 {name=l43 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 1420 -350 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {stack of three at 1.26, the pull-down of the old pair} 1340 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -350 0 0 {name=MNB1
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
C {devices/lab_pin.sym} 1720 -380 0 0 {name=l45 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 1680 -350 0 0 {name=l46 sig_type=std_logic lab=A1_B}
C {devices/lab_pin.sym} 1720 -320 0 0 {name=l47 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 1720 -350 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {stack of three at 1.26, the pull-down of the old pair} 1640 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MPA2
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
C {sky130_fd_pr/pfet_01v8.sym} 2000 -100 0 0 {name=MPE2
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
C {devices/lab_pin.sym} 2020 -70 0 0 {name=l97 sig_type=std_logic lab=P2_B}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l98 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2020 -130 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 -100 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {enable pull-up, one per output} 1940 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l49 sig_type=std_logic lab=P2_B}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l50 sig_type=std_logic lab=A0_B}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {pull-up for four row gates and 6 fF of wire} 140 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=MPB2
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
C {devices/lab_pin.sym} 520 -70 0 0 {name=l53 sig_type=std_logic lab=P2_B}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l54 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {pull-up for four row gates and 6 fF of wire} 440 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MNA2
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
C {sky130_fd_pr/nfet_01v8.sym} 2300 -100 0 0 {name=MNE2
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
C {devices/lab_pin.sym} 2320 -130 0 0 {name=l101 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 2280 -100 0 0 {name=l102 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2320 -70 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 -100 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {enable at the foot of the stack} 2240 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l57 sig_type=std_logic lab=P2_B}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l58 sig_type=std_logic lab=A0_B}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l59 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {stack of three at 1.26, the pull-down of the old pair} 740 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=MNB2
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
C {devices/lab_pin.sym} 1120 -130 0 0 {name=l61 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l62 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 1120 -70 0 0 {name=l63 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 1120 -100 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {stack of three at 1.26, the pull-down of the old pair} 1040 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=MPA3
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
C {sky130_fd_pr/pfet_01v8.sym} 2000 150 0 0 {name=MPE3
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
C {devices/lab_pin.sym} 2020 180 0 0 {name=l105 sig_type=std_logic lab=P3_B}
C {devices/lab_pin.sym} 1980 150 0 0 {name=l106 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2020 120 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 150 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {enable pull-up, one per output} 1940 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l65 sig_type=std_logic lab=P3_B}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l66 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -100 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {pull-up for four row gates and 6 fF of wire} 1340 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -100 0 0 {name=MPB3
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
C {devices/lab_pin.sym} 1720 -70 0 0 {name=l69 sig_type=std_logic lab=P3_B}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l70 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 1720 -130 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 -100 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {pull-up for four row gates and 6 fF of wire} 1640 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=MNA3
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
C {sky130_fd_pr/nfet_01v8.sym} 2300 150 0 0 {name=MNE3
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
C {devices/lab_pin.sym} 2320 120 0 0 {name=l109 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 2280 150 0 0 {name=l110 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2320 180 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 150 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {enable at the foot of the stack} 2240 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 120 0 0 {name=l73 sig_type=std_logic lab=P3_B}
C {devices/lab_pin.sym} 180 150 0 0 {name=l74 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 220 180 0 0 {name=l75 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 220 150 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {stack of three at 1.26, the pull-down of the old pair} 140 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=MNB3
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
C {devices/lab_pin.sym} 520 120 0 0 {name=l77 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 480 150 0 0 {name=l78 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 520 180 0 0 {name=l79 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 520 150 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {stack of three at 1.26, the pull-down of the old pair} 440 200 0 0 0.2 0.2 {}
