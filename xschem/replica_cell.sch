v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -800 0 0 {name=p1 lab=RBL}
C {devices/iopin.sym} 0 -780 0 0 {name=p2 lab=RBLB}
C {devices/ipin.sym} 0 -760 0 0 {name=p3 lab=RWL}
C {devices/iopin.sym} 0 -740 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 0 -720 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -600 0 0 {name=MAL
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
C {devices/lab_pin.sym} 220 -630 0 0 {name=l1 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l2 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l3 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {same access as bitcell so the replica tracks its read current} 140 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 -600 0 0 {name=MAR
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
C {devices/lab_pin.sym} 470 -630 0 0 {name=l5 sig_type=std_logic lab=RBLB}
C {devices/lab_pin.sym} 430 -600 0 0 {name=l6 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 470 -570 0 0 {name=l7 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 470 -600 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {same access as bitcell so the replica tracks its read current} 390 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -600 0 0 {name=MDL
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
C {devices/lab_pin.sym} 720 -630 0 0 {name=l9 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -570 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -600 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {bitcell pull-down, gate on VDD holds Q low} 640 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 950 -600 0 0 {name=MDR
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
C {devices/lab_pin.sym} 970 -630 0 0 {name=l13 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 930 -600 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 970 -570 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 970 -600 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {bitcell pull-down, gate on VDD holds QB low} 890 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=MUL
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
C {devices/lab_pin.sym} 1220 -630 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l19 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {bitcell pull-up, kept off for matching junctions} 1140 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -600 0 0 {name=MUR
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
C {devices/lab_pin.sym} 1470 -630 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1430 -600 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1470 -570 0 0 {name=l23 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1470 -600 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {bitcell pull-up, kept off for matching junctions} 1390 -550 0 0 0.2 0.2 {}
