v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -800 0 0 {name=p1 lab=WL}
C {devices/iopin.sym} 0 -780 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -600 0 0 {name=MA0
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
C {devices/lab_pin.sym} 220 -630 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l2 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {one access gate of a row, no DC path} 140 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -600 0 0 {name=MA1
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
C {devices/lab_pin.sym} 520 -630 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l6 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 520 -570 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -600 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {one access gate of a row, no DC path} 440 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -600 0 0 {name=MA2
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
C {devices/lab_pin.sym} 820 -630 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l10 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 820 -570 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -600 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {one access gate of a row, no DC path} 740 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -600 0 0 {name=MA3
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
C {devices/lab_pin.sym} 1120 -630 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 -600 0 0 {name=l14 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 1120 -570 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 -600 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {one access gate of a row, no DC path} 1040 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -600 0 0 {name=MA4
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
C {devices/lab_pin.sym} 1420 -630 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l18 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 1420 -570 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -600 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {one access gate of a row, no DC path} 1340 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -600 0 0 {name=MA5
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
C {devices/lab_pin.sym} 1720 -630 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 -600 0 0 {name=l22 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 1720 -570 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 -600 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {one access gate of a row, no DC path} 1640 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -350 0 0 {name=MA6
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
C {devices/lab_pin.sym} 220 -380 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 -350 0 0 {name=l26 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 220 -320 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -350 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {one access gate of a row, no DC path} 140 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -350 0 0 {name=MA7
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
C {devices/lab_pin.sym} 520 -380 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 -350 0 0 {name=l30 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 520 -320 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -350 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {one access gate of a row, no DC path} 440 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -350 0 0 {name=MA8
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
C {devices/lab_pin.sym} 820 -380 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 -350 0 0 {name=l34 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 820 -320 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -350 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {one access gate of a row, no DC path} 740 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -350 0 0 {name=MA9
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
C {devices/lab_pin.sym} 1120 -380 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 -350 0 0 {name=l38 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 1120 -320 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 -350 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {one access gate of a row, no DC path} 1040 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -350 0 0 {name=MA10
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
C {devices/lab_pin.sym} 1420 -380 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 -350 0 0 {name=l42 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 1420 -320 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -350 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {one access gate of a row, no DC path} 1340 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -350 0 0 {name=MA11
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
C {devices/lab_pin.sym} 1720 -380 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 -350 0 0 {name=l46 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 1720 -320 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 -350 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {one access gate of a row, no DC path} 1640 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MA12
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
C {devices/lab_pin.sym} 220 -130 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l50 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {one access gate of a row, no DC path} 140 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=MA13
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
C {devices/lab_pin.sym} 520 -130 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l54 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {one access gate of a row, no DC path} 440 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MA14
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
C {devices/lab_pin.sym} 820 -130 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l58 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {one access gate of a row, no DC path} 740 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=MA15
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
C {devices/lab_pin.sym} 1120 -130 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l62 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 1120 -70 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 -100 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {one access gate of a row, no DC path} 1040 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=MA16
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
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l66 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -100 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {one access gate of a row, no DC path} 1340 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -100 0 0 {name=MA17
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
C {devices/lab_pin.sym} 1720 -130 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l70 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 1720 -70 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 -100 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {one access gate of a row, no DC path} 1640 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=MA18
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
C {devices/lab_pin.sym} 220 120 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 150 0 0 {name=l74 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 220 180 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 150 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {one access gate of a row, no DC path} 140 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=MA19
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
C {devices/lab_pin.sym} 520 120 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 150 0 0 {name=l78 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 520 180 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 150 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {one access gate of a row, no DC path} 440 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=MA20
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
C {devices/lab_pin.sym} 820 120 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 150 0 0 {name=l82 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 820 180 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 150 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {one access gate of a row, no DC path} 740 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 150 0 0 {name=MA21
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
C {devices/lab_pin.sym} 1120 120 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 150 0 0 {name=l86 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 1120 180 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 150 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {one access gate of a row, no DC path} 1040 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 150 0 0 {name=MA22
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
C {devices/lab_pin.sym} 1420 120 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l90 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 1420 180 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 150 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {one access gate of a row, no DC path} 1340 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 150 0 0 {name=MA23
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
C {devices/lab_pin.sym} 1720 120 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 150 0 0 {name=l94 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 1720 180 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 150 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {one access gate of a row, no DC path} 1640 200 0 0 0.2 0.2 {}
