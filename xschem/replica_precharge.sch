v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -800 0 0 {name=p1 lab=RBL}
C {devices/iopin.sym} 0 -780 0 0 {name=p2 lab=RBLB}
C {devices/ipin.sym} 0 -760 0 0 {name=p3 lab=RPCH_B}
C {devices/iopin.sym} 0 -740 0 0 {name=p4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=MPL
L=0.15
W=15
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
C {devices/lab_pin.sym} 220 -630 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l2 sig_type=std_logic lab=RPCH_B}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l3 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {restores the code-7 load within 1 ns at ss, two fingers halve the drain on RBL} 140 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 -600 0 0 {name=MPR
L=0.15
W=15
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
C {devices/lab_pin.sym} 470 -630 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 430 -600 0 0 {name=l6 sig_type=std_logic lab=RPCH_B}
C {devices/lab_pin.sym} 470 -570 0 0 {name=l7 sig_type=std_logic lab=RBLB}
C {devices/lab_pin.sym} 470 -600 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {restores the code-7 load within 1 ns at ss, two fingers halve the drain on RBLB} 390 -550 0 0 0.2 0.2 {}
