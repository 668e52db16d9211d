v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MAP1
L=0.15
W=5.04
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDDL}
T {A branch; data gates wide and next to the rail, where they add no LO load} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MAP2
L=0.15
W=3.36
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
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 20 230 0 0 {name=l7 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=VDDL}
T {LO gates at 3.36 next to the output, two thirds of the data width to keep the LO lines lighter} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MAN2
L=0.15
W=3.36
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
C {devices/lab_pin.sym} 20 370 0 0 {name=l9 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 20 430 0 0 {name=l11 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 20 400 0 0 {name=l12 sig_type=std_logic lab=VSSL}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MAN1
L=0.15
W=5.04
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
C {devices/lab_pin.sym} 20 570 0 0 {name=l13 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} -20 600 0 0 {name=l14 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 630 0 0 {name=l15 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 20 600 0 0 {name=l16 sig_type=std_logic lab=VSSL}
T {n stack as wide as the p stack, so one X falls well before the other rises and the rising switch gate leads} 60 580 0 0 0.2 0.2 {}
T {Every device at twice the first cut, so a threshold step moves the slow rising X by half as many ps} 60 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MBP1
L=0.15
W=5.04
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
C {devices/lab_pin.sym} 420 -30 0 0 {name=l17 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 420 30 0 0 {name=l19 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 420 0 0 0 {name=l20 sig_type=std_logic lab=VDDL}
T {B branch, mirror of A} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MBP2
L=0.15
W=3.36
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
C {devices/lab_pin.sym} 420 170 0 0 {name=l21 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 380 200 0 0 {name=l22 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 420 230 0 0 {name=l23 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 420 200 0 0 {name=l24 sig_type=std_logic lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MBN2
L=0.15
W=3.36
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
C {devices/lab_pin.sym} 420 370 0 0 {name=l25 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 380 400 0 0 {name=l26 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 420 430 0 0 {name=l27 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 420 400 0 0 {name=l28 sig_type=std_logic lab=VSSL}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MBN1
L=0.15
W=5.04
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
C {devices/lab_pin.sym} 420 570 0 0 {name=l29 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 380 600 0 0 {name=l30 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 420 630 0 0 {name=l31 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 420 600 0 0 {name=l32 sig_type=std_logic lab=VSSL}
C {devices/iopin.sym} -400 0 0 0 {name=p100 lab=VDDL}
C {devices/iopin.sym} -400 40 0 0 {name=p101 lab=VSSL}
C {devices/ipin.sym} -400 80 0 0 {name=p102 lab=A}
C {devices/ipin.sym} -400 120 0 0 {name=p103 lab=B}
C {devices/ipin.sym} -400 160 0 0 {name=p104 lab=S}
C {devices/ipin.sym} -400 200 0 0 {name=p105 lab=SB}
C {devices/opin.sym} -400 240 0 0 {name=p106 lab=Y}
