v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -800 0 0 {name=p1 lab=IN}
C {devices/opin.sym} 0 -780 0 0 {name=p2 lab=WL}
C {devices/iopin.sym} 0 -760 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 0 -740 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=MP1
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
C {devices/lab_pin.sym} 220 -570 0 0 {name=l1 sig_type=std_logic lab=WL_B}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l2 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 220 -630 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {first stage, fanout of about 4 into the output stage} 140 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -600 0 0 {name=MN1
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -630 0 0 {name=l5 sig_type=std_logic lab=WL_B}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l6 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 520 -570 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -600 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {first stage, strong fall starts the wordline} 440 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=MP2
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
C {devices/lab_pin.sym} 820 -570 0 0 {name=l9 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l10 sig_type=std_logic lab=WL_B}
C {devices/lab_pin.sym} 820 -630 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -600 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {raises 32 access gates and 8.4 fF of wire} 740 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -600 0 0 {name=MN2
L=0.15
W=1.2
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
C {devices/lab_pin.sym} 1120 -630 0 0 {name=l13 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 1080 -600 0 0 {name=l14 sig_type=std_logic lab=WL_B}
C {devices/lab_pin.sym} 1120 -570 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 -600 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {ends the wordline quickly after SAE} 1040 -550 0 0 0.2 0.2 {}
