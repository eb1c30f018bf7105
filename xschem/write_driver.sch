v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -800 0 0 {name=p1 lab=D}
C {devices/ipin.sym} 0 -780 0 0 {name=p2 lab=WDEN}
C {devices/iopin.sym} 0 -760 0 0 {name=p3 lab=DL}
C {devices/iopin.sym} 0 -740 0 0 {name=p4 lab=DLB}
C {devices/iopin.sym} 0 -720 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 0 -700 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -600 0 0 {name=MIN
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
C {devices/lab_pin.sym} 220 -630 0 0 {name=l1 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l2 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {data inverter, one gate load} 140 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -600 0 0 {name=MIP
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
C {devices/lab_pin.sym} 480 -600 0 0 {name=l6 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 520 -570 0 0 {name=l7 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 520 -600 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {data inverter pull-up} 440 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -600 0 0 {name=MEL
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -630 0 0 {name=l9 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l10 sig_type=std_logic lab=WDEN}
C {devices/lab_pin.sym} 820 -570 0 0 {name=l11 sig_type=std_logic lab=NL}
C {devices/lab_pin.sym} 820 -600 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {enable 1.5/0.15 on the line side, so data edges stay off DL} 740 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -600 0 0 {name=MDL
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -630 0 0 {name=l13 sig_type=std_logic lab=NL}
C {devices/lab_pin.sym} 1080 -600 0 0 {name=l14 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 1120 -570 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 -600 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {data 1.5/0.15, stack beats the cell pull-up} 1040 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=MELB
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l17 sig_type=std_logic lab=DLB}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l18 sig_type=std_logic lab=WDEN}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l19 sig_type=std_logic lab=NLB}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {enable, matches MEL} 140 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -400 0 0 {name=MDLB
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -430 0 0 {name=l21 sig_type=std_logic lab=NLB}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l22 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 520 -370 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -400 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {data, matches MDL} 440 -350 0 0 0.2 0.2 {}
