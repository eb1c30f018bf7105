v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -800 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} 0 -780 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} 0 -760 0 0 {name=p3 lab=PCH_B}
C {devices/iopin.sym} 0 -740 0 0 {name=p4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=MPL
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
C {devices/lab_pin.sym} 220 -630 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l2 sig_type=std_logic lab=PCH_B}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l3 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {precharge 1.0/0.15, restores 20 fF plus mux junctions in 1 ns at ss} 140 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -600 0 0 {name=MPR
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
C {devices/lab_pin.sym} 520 -630 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l6 sig_type=std_logic lab=PCH_B}
C {devices/lab_pin.sym} 520 -570 0 0 {name=l7 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 520 -600 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {precharge 1.0/0.15, same as BL side} 440 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=MEQ
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 820 -630 0 0 {name=l9 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l10 sig_type=std_logic lab=PCH_B}
C {devices/lab_pin.sym} 820 -570 0 0 {name=l11 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 820 -600 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {equaliser 0.5/0.15, only evens out the last few tens of mV} 740 -550 0 0 0.2 0.2 {}
