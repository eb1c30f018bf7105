v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {restores the code-7 load within 1 ns at ss, two fingers halve the drain on RBL} 269 -265 0 1 0.2 0.2 {}
T {restores the code-7 load within 1 ns at ss, two fingers halve the drain on RBLB} 531 -265 0 0 0.2 0.2 {}
N 320 -300 400 -300 {}
N 400 -300 480 -300 {}
N -140 -160 400 -160 {}
N 400 -160 400 -300 {}
N 280 -270 280 -220 {}
N 280 -220 -140 -220 {}
N 520 -270 520 -220 {}
N 520 -220 940 -220 {}
N 280 -300 190 -300 {}
N 190 -300 190 -420 {}
N 520 -300 610 -300 {}
N 610 -300 610 -420 {}
N 280 -330 280 -420 {}
N 520 -330 520 -420 {}
N 190 -420 280 -420 {}
N 280 -420 400 -420 {}
N 400 -420 520 -420 {}
N 520 -420 610 -420 {}
N 400 -420 400 -460 {}
C {devices/iopin.sym} -140 -220 0 1 {name=p1 lab=RBL}
C {devices/iopin.sym} 940 -220 0 0 {name=p2 lab=RBLB}
C {devices/ipin.sym} -140 -160 0 0 {name=p3 lab=RPCH_B}
C {devices/iopin.sym} 400 -460 0 0 {name=p4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 1 {name=MPL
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
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MPR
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
