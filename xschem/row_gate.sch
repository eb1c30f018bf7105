v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -800 0 0 {name=p1 lab=PA_B}
C {devices/ipin.sym} 0 -780 0 0 {name=p2 lab=PB_B}
C {devices/opin.sym} 0 -740 0 0 {name=p4 lab=Y}
C {devices/iopin.sym} 0 -720 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 0 -700 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=MPA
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l1 sig_type=std_logic lab=UPPER}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l2 sig_type=std_logic lab=PA_B}
C {devices/lab_pin.sym} 220 -630 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {two in series, both inputs predecoded} 140 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -600 0 0 {name=MPB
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -570 0 0 {name=l5 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l6 sig_type=std_logic lab=PB_B}
C {devices/lab_pin.sym} 520 -630 0 0 {name=l7 sig_type=std_logic lab=UPPER}
C {devices/lab_pin.sym} 520 -600 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {two in series, both inputs predecoded} 440 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -600 0 0 {name=MNA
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
C {devices/lab_pin.sym} 1120 -630 0 0 {name=l13 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1080 -600 0 0 {name=l14 sig_type=std_logic lab=PA_B}
C {devices/lab_pin.sym} 1120 -570 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 -600 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {minimum, holds Y low on 15 rows} 1040 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -600 0 0 {name=MNB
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
C {devices/lab_pin.sym} 1420 -630 0 0 {name=l17 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l18 sig_type=std_logic lab=PB_B}
C {devices/lab_pin.sym} 1420 -570 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -600 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {minimum, holds Y low on 15 rows} 1340 -550 0 0 0.2 0.2 {}
