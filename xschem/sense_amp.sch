v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -800 0 0 {name=p1 lab=DL}
C {devices/ipin.sym} 0 -780 0 0 {name=p2 lab=DLB}
C {devices/ipin.sym} 0 -760 0 0 {name=p3 lab=SAE}
C {devices/opin.sym} 0 -740 0 0 {name=p4 lab=Q}
C {devices/iopin.sym} 0 -720 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 0 -700 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -600 0 0 {name=MT
L=0.15
W=2.0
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
C {devices/lab_pin.sym} 220 -630 0 0 {name=l1 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l2 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {tail 2.0/0.15, sets the speed at ss} 140 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -600 0 0 {name=MIL
L=0.5
W=4.0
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
C {devices/lab_pin.sym} 520 -630 0 0 {name=l5 sig_type=std_logic lab=PL}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l6 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 520 -570 0 0 {name=l7 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 520 -600 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {input 4.0/0.5, 2 um2 for offset, two fingers so PL carries one drain strip} 440 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -600 0 0 {name=MIR
L=0.5
W=4.0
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
C {devices/lab_pin.sym} 820 -630 0 0 {name=l9 sig_type=std_logic lab=PR}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l10 sig_type=std_logic lab=DLB}
C {devices/lab_pin.sym} 820 -570 0 0 {name=l11 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 820 -600 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {input, matches MIL} 740 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -600 0 0 {name=MNL
L=0.3
W=3.5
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
C {devices/lab_pin.sym} 1120 -630 0 0 {name=l13 sig_type=std_logic lab=OUTL}
C {devices/lab_pin.sym} 1080 -600 0 0 {name=l14 sig_type=std_logic lab=OUTR}
C {devices/lab_pin.sym} 1120 -570 0 0 {name=l15 sig_type=std_logic lab=PL}
C {devices/lab_pin.sym} 1120 -600 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {latch NMOS 3.5/0.3, 1 um2 for offset, two fingers to lighten OUTL} 1040 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=MNR
L=0.3
W=3.5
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
C {devices/lab_pin.sym} 220 -430 0 0 {name=l17 sig_type=std_logic lab=OUTR}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l18 sig_type=std_logic lab=OUTL}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l19 sig_type=std_logic lab=PR}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {latch NMOS, matches MNL} 140 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=MPL
L=0.3
W=3.5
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
C {devices/lab_pin.sym} 520 -430 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l22 sig_type=std_logic lab=OUTR}
C {devices/lab_pin.sym} 520 -370 0 0 {name=l23 sig_type=std_logic lab=OUTL}
C {devices/lab_pin.sym} 520 -400 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {latch PMOS 3.5/0.3, 1 um2 for offset, two fingers to lighten OUTL} 440 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MPR
L=0.3
W=3.5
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
C {devices/lab_pin.sym} 820 -430 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l26 sig_type=std_logic lab=OUTL}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l27 sig_type=std_logic lab=OUTR}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {latch PMOS, matches MPL} 740 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -400 0 0 {name=MRL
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
C {devices/lab_pin.sym} 1120 -430 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l30 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 1120 -370 0 0 {name=l31 sig_type=std_logic lab=OUTL}
C {devices/lab_pin.sym} 1120 -400 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {output reset, light SAE load} 1040 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MRR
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
C {devices/lab_pin.sym} 220 -230 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l34 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l35 sig_type=std_logic lab=OUTR}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {output reset, matches MRL} 140 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=MRPL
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
C {devices/lab_pin.sym} 520 -230 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l38 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 520 -170 0 0 {name=l39 sig_type=std_logic lab=PL}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {inner reset, clears history} 440 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MRPR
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
C {devices/lab_pin.sym} 820 -230 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l42 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l43 sig_type=std_logic lab=PR}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {inner reset, matches MRPL} 740 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=MSP1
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
C {devices/lab_pin.sym} 1120 -230 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l46 sig_type=std_logic lab=OUTL}
C {devices/lab_pin.sym} 1120 -170 0 0 {name=l47 sig_type=std_logic lab=QL}
C {devices/lab_pin.sym} 1120 -200 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {set NAND 0.42, SAE to Q under 0.6 ns at ss} 1040 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MSP2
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
C {devices/lab_pin.sym} 220 -30 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l50 sig_type=std_logic lab=QLB}
C {devices/lab_pin.sym} 220 30 0 0 {name=l51 sig_type=std_logic lab=QL}
C {devices/lab_pin.sym} 220 0 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {set NAND feedback, as MSP1} 140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MSN1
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
C {devices/lab_pin.sym} 520 -30 0 0 {name=l53 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 480 0 0 0 {name=l54 sig_type=std_logic lab=OUTL}
C {devices/lab_pin.sym} 520 30 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 0 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {set NAND, OUTL at the bottom so its gate load ignores the latch state} 440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MSN2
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
C {devices/lab_pin.sym} 820 -30 0 0 {name=l57 sig_type=std_logic lab=QL}
C {devices/lab_pin.sym} 780 0 0 0 {name=l58 sig_type=std_logic lab=QLB}
C {devices/lab_pin.sym} 820 30 0 0 {name=l59 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 820 0 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {set NAND, feedback on top} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MQP1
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
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l62 sig_type=std_logic lab=OUTR}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l63 sig_type=std_logic lab=QLB}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {reset NAND, matches set NAND} 1040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MQP2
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
C {devices/lab_pin.sym} 220 170 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 200 0 0 {name=l66 sig_type=std_logic lab=QL}
C {devices/lab_pin.sym} 220 230 0 0 {name=l67 sig_type=std_logic lab=QLB}
C {devices/lab_pin.sym} 220 200 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {reset NAND, matches set NAND} 140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MQN1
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
C {devices/lab_pin.sym} 520 170 0 0 {name=l69 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 480 200 0 0 {name=l70 sig_type=std_logic lab=OUTR}
C {devices/lab_pin.sym} 520 230 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 200 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {reset NAND, matches set NAND} 440 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MQN2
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
C {devices/lab_pin.sym} 820 170 0 0 {name=l73 sig_type=std_logic lab=QLB}
C {devices/lab_pin.sym} 780 200 0 0 {name=l74 sig_type=std_logic lab=QL}
C {devices/lab_pin.sym} 820 230 0 0 {name=l75 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 820 200 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {reset NAND, matches set NAND} 740 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=MBN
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
C {devices/lab_pin.sym} 1120 170 0 0 {name=l77 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l78 sig_type=std_logic lab=QLB}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {output buffer, 10 fF in about 50 ps} 1040 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MBP
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 220 370 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 400 0 0 {name=l82 sig_type=std_logic lab=QLB}
C {devices/lab_pin.sym} 220 430 0 0 {name=l83 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 220 400 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {output buffer pull-up, twice the NMOS} 140 450 0 0 0.2 0.2 {}
