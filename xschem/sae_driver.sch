v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -800 0 0 {name=p1 lab=RBLM}
C {devices/ipin.sym} 0 -780 0 0 {name=p2 lab=ARM}
C {devices/opin.sym} 0 -760 0 0 {name=p3 lab=SAE}
C {devices/opin.sym} 0 -700 0 0 {name=p6 lab=DET}
C {devices/iopin.sym} 0 -740 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 0 -720 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -600 0 0 {name=MDN
L=0.3
W=1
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
C {devices/lab_pin.sym} 220 -630 0 0 {name=l1 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l2 sig_type=std_logic lab=RBLM}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {detector, 2.7 um2 of gate with MDP at L 0.3 for a trip sigma near 4 mV} 140 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 -600 0 0 {name=MDP
L=0.3
W=8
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
C {devices/lab_pin.sym} 430 -600 0 0 {name=l6 sig_type=std_logic lab=RBLM}
C {devices/lab_pin.sym} 470 -570 0 0 {name=l7 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 470 -600 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {detector, most of the area here so the gate is light above the trip} 390 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -600 0 0 {name=MSA
L=0.15
W=3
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
C {devices/lab_pin.sym} 720 -630 0 0 {name=l9 sig_type=std_logic lab=SET_B}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l10 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 720 -570 0 0 {name=l11 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 720 -600 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {set NAND, wide stack for a fast SET_B fall} 640 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 950 -600 0 0 {name=MSB
L=0.15
W=3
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
C {devices/lab_pin.sym} 970 -630 0 0 {name=l13 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 930 -600 0 0 {name=l14 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 970 -570 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 970 -600 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {set NAND, wide stack for a fast SET_B fall} 890 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=MSC
L=0.15
W=1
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
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l18 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l19 sig_type=std_logic lab=SET_B}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {set NAND pull-up, restores SET_B only} 1140 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -600 0 0 {name=MSD
L=0.15
W=1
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
C {devices/lab_pin.sym} 1430 -600 0 0 {name=l22 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 1470 -570 0 0 {name=l23 sig_type=std_logic lab=SET_B}
C {devices/lab_pin.sym} 1470 -600 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {set NAND pull-up, restores SET_B only} 1390 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -350 0 0 {name=MLA
L=0.15
W=2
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
C {devices/lab_pin.sym} 220 -380 0 0 {name=l25 sig_type=std_logic lab=FIRE}
C {devices/lab_pin.sym} 180 -350 0 0 {name=l26 sig_type=std_logic lab=SET_B}
C {devices/lab_pin.sym} 220 -320 0 0 {name=l27 sig_type=std_logic lab=LMID}
C {devices/lab_pin.sym} 220 -350 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {latch NAND pull-down, clears FIRE after ARM falls} 140 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 -350 0 0 {name=MLB
L=0.15
W=2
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
C {devices/lab_pin.sym} 470 -380 0 0 {name=l29 sig_type=std_logic lab=LMID}
C {devices/lab_pin.sym} 430 -350 0 0 {name=l30 sig_type=std_logic lab=HOLD_B}
C {devices/lab_pin.sym} 470 -320 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 470 -350 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {latch NAND pull-down, clears FIRE after ARM falls} 390 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -350 0 0 {name=MLC
L=0.15
W=4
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
C {devices/lab_pin.sym} 720 -380 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -350 0 0 {name=l34 sig_type=std_logic lab=SET_B}
C {devices/lab_pin.sym} 720 -320 0 0 {name=l35 sig_type=std_logic lab=FIRE}
C {devices/lab_pin.sym} 720 -350 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {latch NAND, wide pull-up for a fast FIRE rise} 640 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 -350 0 0 {name=MLD
L=0.15
W=1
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
C {devices/lab_pin.sym} 970 -380 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 930 -350 0 0 {name=l38 sig_type=std_logic lab=HOLD_B}
C {devices/lab_pin.sym} 970 -320 0 0 {name=l39 sig_type=std_logic lab=FIRE}
C {devices/lab_pin.sym} 970 -350 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {latch NAND, only holds FIRE high while set} 890 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -350 0 0 {name=MHA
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
C {devices/lab_pin.sym} 1220 -380 0 0 {name=l41 sig_type=std_logic lab=HOLD_B}
C {devices/lab_pin.sym} 1180 -350 0 0 {name=l42 sig_type=std_logic lab=FIRE}
C {devices/lab_pin.sym} 1220 -320 0 0 {name=l43 sig_type=std_logic lab=HMID}
C {devices/lab_pin.sym} 1220 -350 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {feedback NAND, ARM low clears the latch} 1140 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -350 0 0 {name=MHB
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
C {devices/lab_pin.sym} 1470 -380 0 0 {name=l45 sig_type=std_logic lab=HMID}
C {devices/lab_pin.sym} 1430 -350 0 0 {name=l46 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 1470 -320 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1470 -350 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {feedback NAND, ARM low clears the latch} 1390 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MHC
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
C {devices/lab_pin.sym} 220 -130 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l50 sig_type=std_logic lab=FIRE}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l51 sig_type=std_logic lab=HOLD_B}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {feedback NAND, ARM low clears the latch} 140 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 -100 0 0 {name=MHD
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
C {devices/lab_pin.sym} 470 -130 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 430 -100 0 0 {name=l54 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 470 -70 0 0 {name=l55 sig_type=std_logic lab=HOLD_B}
C {devices/lab_pin.sym} 470 -100 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {feedback NAND, ARM low clears the latch} 390 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=MBN
L=0.15
W=5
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
C {devices/lab_pin.sym} 720 -130 0 0 {name=l57 sig_type=std_logic lab=SAE_B}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l58 sig_type=std_logic lab=FIRE}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {buffer stage, skewed for a fast SAE_B fall} 640 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 -100 0 0 {name=MBP
L=0.15
W=2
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
C {devices/lab_pin.sym} 970 -130 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 930 -100 0 0 {name=l62 sig_type=std_logic lab=FIRE}
C {devices/lab_pin.sym} 970 -70 0 0 {name=l63 sig_type=std_logic lab=SAE_B}
C {devices/lab_pin.sym} 970 -100 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {buffer stage pull-up, reset only} 890 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MON
L=0.15
W=3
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
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l65 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l66 sig_type=std_logic lab=SAE_B}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {output pull-down, reset only} 1140 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -100 0 0 {name=MOP
L=0.15
W=20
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
C {devices/lab_pin.sym} 1470 -130 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1430 -100 0 0 {name=l70 sig_type=std_logic lab=SAE_B}
C {devices/lab_pin.sym} 1470 -70 0 0 {name=l71 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 1470 -100 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {output pull-up for about 80 fF of amplifiers and wire, path sigma near 0.7 ps} 1390 -50 0 0 0.2 0.2 {}
