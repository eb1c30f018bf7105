v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -800 0 0 {name=p1 lab=BL0}
C {devices/iopin.sym} 0 -780 0 0 {name=p2 lab=BLB0}
C {devices/iopin.sym} 0 -760 0 0 {name=p3 lab=BL1}
C {devices/iopin.sym} 0 -740 0 0 {name=p4 lab=BLB1}
C {devices/iopin.sym} 0 -720 0 0 {name=p5 lab=DL}
C {devices/iopin.sym} 0 -700 0 0 {name=p6 lab=DLB}
C {devices/ipin.sym} 0 -680 0 0 {name=p7 lab=A0}
C {devices/iopin.sym} 0 -660 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} 0 -640 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -600 0 0 {name=MAN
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
C {devices/lab_pin.sym} 220 -630 0 0 {name=l1 sig_type=std_logic lab=A0B}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l2 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {A0 inverter, four pass gates only} 140 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -600 0 0 {name=MAP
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
C {devices/lab_pin.sym} 520 -630 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l6 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 520 -570 0 0 {name=l7 sig_type=std_logic lab=A0B}
C {devices/lab_pin.sym} 520 -600 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {A0 inverter pull-up, twice the NMOS} 440 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=MR0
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
C {devices/lab_pin.sym} 820 -630 0 0 {name=l9 sig_type=std_logic lab=BL0}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l10 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 820 -570 0 0 {name=l11 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 820 -600 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {read pass 1.0/0.15, passes levels near VDD} 740 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -600 0 0 {name=MRB0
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
C {devices/lab_pin.sym} 1120 -630 0 0 {name=l13 sig_type=std_logic lab=BLB0}
C {devices/lab_pin.sym} 1080 -600 0 0 {name=l14 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 1120 -570 0 0 {name=l15 sig_type=std_logic lab=DLB}
C {devices/lab_pin.sym} 1120 -600 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {read pass, matches MR0} 1040 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=MW0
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l17 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l18 sig_type=std_logic lab=A0B}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l19 sig_type=std_logic lab=BL0}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {write pass 1.0/0.15, pulls BL low for a write} 140 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -400 0 0 {name=MWB0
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -430 0 0 {name=l21 sig_type=std_logic lab=DLB}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l22 sig_type=std_logic lab=A0B}
C {devices/lab_pin.sym} 520 -370 0 0 {name=l23 sig_type=std_logic lab=BLB0}
C {devices/lab_pin.sym} 520 -400 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {write pass, matches MW0} 440 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MR1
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
C {devices/lab_pin.sym} 820 -430 0 0 {name=l25 sig_type=std_logic lab=BL1}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l26 sig_type=std_logic lab=A0B}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l27 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {read pass, as column 0} 740 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -400 0 0 {name=MRB1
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
C {devices/lab_pin.sym} 1120 -430 0 0 {name=l29 sig_type=std_logic lab=BLB1}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l30 sig_type=std_logic lab=A0B}
C {devices/lab_pin.sym} 1120 -370 0 0 {name=l31 sig_type=std_logic lab=DLB}
C {devices/lab_pin.sym} 1120 -400 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {read pass, as column 0} 1040 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MW1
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l33 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l34 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l35 sig_type=std_logic lab=BL1}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {write pass, as column 0} 140 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=MWB1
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -230 0 0 {name=l37 sig_type=std_logic lab=DLB}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l38 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 520 -170 0 0 {name=l39 sig_type=std_logic lab=BLB1}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {write pass, as column 0} 440 -150 0 0 0.2 0.2 {}
