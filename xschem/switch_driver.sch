v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M2P
L=0.15
W=0.64
nf=1
mult=wt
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
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDDL}
T {one pull-up slice per switch finger; 0.64 lifts a finger in about 20 ps and keeps the X load small} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2N
L=0.15
W=0.42
nf=1
mult=wt
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 230 0 0 {name=l7 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=VSSL}
T {one pull-down slice per switch finger, minimum width} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M3P
L=0.15
W=0.64
nf=1
mult="'17-wt'"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VDDL}
T {dummy slices, 17 on IN in every weight} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M3N
L=0.15
W=0.42
nf=1
mult="'17-wt'"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 170 0 0 {name=l13 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 380 200 0 0 {name=l14 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 420 230 0 0 {name=l15 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 420 200 0 0 {name=l16 sig_type=std_logic lab=VSSL}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M3L
L=0.15
W=1.8
nf=1
mult="'17-wt'"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 170 0 0 {name=l17 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 780 200 0 0 {name=l18 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 820 230 0 0 {name=l19 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 820 200 0 0 {name=l20 sig_type=std_logic lab=VSSL}
T {one switch finger's gate per dummy slice} 860 180 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p100 lab=VDDL}
C {devices/iopin.sym} -400 40 0 0 {name=p101 lab=VSSL}
C {devices/ipin.sym} -400 80 0 0 {name=p102 lab=IN}
C {devices/opin.sym} -400 120 0 0 {name=p103 lab=OUT}
