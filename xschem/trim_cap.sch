v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -800 0 0 {name=p1 lab=LINE}
C {devices/ipin.sym} 0 -780 0 0 {name=p2 lab=TRIM}
C {devices/iopin.sym} 0 -760 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 0 -740 0 0 {name=p4 lab=VSS}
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
C {devices/lab_pin.sym} 220 -630 0 0 {name=l1 sig_type=std_logic lab=TRIM_B}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l2 sig_type=std_logic lab=TRIM}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {select inverter, minimum size, static} 140 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 -600 0 0 {name=MIP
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
C {devices/lab_pin.sym} 470 -630 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 430 -600 0 0 {name=l6 sig_type=std_logic lab=TRIM}
C {devices/lab_pin.sym} 470 -570 0 0 {name=l7 sig_type=std_logic lab=TRIM_B}
C {devices/lab_pin.sym} 470 -600 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {select inverter, static, so near minimum} 390 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -600 0 0 {name=MSN
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 720 -630 0 0 {name=l9 sig_type=std_logic lab=LINE}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l10 sig_type=std_logic lab=TRIM}
C {devices/lab_pin.sym} 720 -570 0 0 {name=l11 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 720 -600 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {switch NMOS, two fingers halve the drain an off unit leaves on LINE} 640 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 -600 0 0 {name=MSP
L=0.15
W=3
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
C {devices/lab_pin.sym} 970 -630 0 0 {name=l13 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 930 -600 0 0 {name=l14 sig_type=std_logic lab=TRIM_B}
C {devices/lab_pin.sym} 970 -570 0 0 {name=l15 sig_type=std_logic lab=LINE}
C {devices/lab_pin.sym} 970 -600 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {switch PMOS, RC near 40 ps keeps the unit in step with the line} 890 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -600 0 0 {name=CU W=3.6 L=3.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -630 0 0 {name=l17 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1200 -570 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {about 28 fF, one unit per line gives a step near 75 ps at tt} 1140 -550 0 0 0.2 0.2 {}
