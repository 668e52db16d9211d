v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MAN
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSSL}
T {minimum size, LO gate load per cell} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MAP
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
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 20 230 0 0 {name=l7 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=VDDL}
T {minimum size, LO gate load per cell} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MBN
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
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VSSL}
T {minimum size, LO gate load per cell} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MBP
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
C {devices/lab_pin.sym} 420 170 0 0 {name=l13 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 380 200 0 0 {name=l14 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 420 230 0 0 {name=l15 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 420 200 0 0 {name=l16 sig_type=std_logic lab=VDDL}
T {minimum size, LO gate load per cell} 460 180 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p17 lab=VDDL}
C {devices/iopin.sym} -400 40 0 0 {name=p18 lab=VSSL}
C {devices/ipin.sym} -400 80 0 0 {name=p19 lab=A}
C {devices/ipin.sym} -400 120 0 0 {name=p20 lab=B}
C {devices/ipin.sym} -400 160 0 0 {name=p21 lab=S}
C {devices/ipin.sym} -400 200 0 0 {name=p22 lab=SB}
C {devices/opin.sym} -400 240 0 0 {name=p23 lab=Y}
