v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MTN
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSSL}
T {master pass gate, minimum size} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MTP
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
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 20 230 0 0 {name=l7 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=VDDL}
T {master pass gate, minimum size} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MIP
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
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VDDL}
T {master inverter, P twice N for a mid threshold} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MIN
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
C {devices/lab_pin.sym} 420 170 0 0 {name=l13 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 380 200 0 0 {name=l14 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 420 230 0 0 {name=l15 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 420 200 0 0 {name=l16 sig_type=std_logic lab=VSSL}
T {master inverter} 460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MGN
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
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VSSL}
T {keeper switched off while the pass gate is on, so nothing fights it} 860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MGP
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
C {devices/lab_pin.sym} 820 170 0 0 {name=l21 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 780 200 0 0 {name=l22 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 820 230 0 0 {name=l23 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 820 200 0 0 {name=l24 sig_type=std_logic lab=VDDL}
T {keeper clock, minimum size to keep the load on CK and CKB small} 860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MFN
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
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l27 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 sig_type=std_logic lab=VSSL}
T {keeper, minimum size, holds m against leakage only} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MFP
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
C {devices/lab_pin.sym} 1220 170 0 0 {name=l29 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l30 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l31 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l32 sig_type=std_logic lab=VDDL}
T {keeper, minimum size, so mb carries little gate} 1260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MSN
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
C {devices/lab_pin.sym} 20 470 0 0 {name=l33 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} -20 500 0 0 {name=l34 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 20 530 0 0 {name=l35 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 20 500 0 0 {name=l36 sig_type=std_logic lab=VSSL}
T {slave pass gate, minimum size} 60 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MSP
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
C {devices/lab_pin.sym} 20 670 0 0 {name=l37 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} -20 700 0 0 {name=l38 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 20 730 0 0 {name=l39 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 20 700 0 0 {name=l40 sig_type=std_logic lab=VDDL}
T {slave pass gate, minimum size} 60 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=MQP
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
C {devices/lab_pin.sym} 420 470 0 0 {name=l41 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 380 500 0 0 {name=l42 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 420 530 0 0 {name=l43 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 420 500 0 0 {name=l44 sig_type=std_logic lab=VDDL}
T {slave inverter, inside the loop} 460 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=MQN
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
C {devices/lab_pin.sym} 420 670 0 0 {name=l45 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 380 700 0 0 {name=l46 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 420 730 0 0 {name=l47 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 420 700 0 0 {name=l48 sig_type=std_logic lab=VSSL}
T {slave inverter} 460 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MHN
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
C {devices/lab_pin.sym} 820 470 0 0 {name=l49 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 780 500 0 0 {name=l50 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 820 530 0 0 {name=l51 sig_type=std_logic lab=kn}
C {devices/lab_pin.sym} 820 500 0 0 {name=l52 sig_type=std_logic lab=VSSL}
T {keeper switched off while the slave pass gate is on} 860 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 700 0 0 {name=MHP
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
C {devices/lab_pin.sym} 820 670 0 0 {name=l53 sig_type=std_logic lab=kp}
C {devices/lab_pin.sym} 780 700 0 0 {name=l54 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 820 730 0 0 {name=l55 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 820 700 0 0 {name=l56 sig_type=std_logic lab=VDDL}
T {keeper clock, minimum size} 860 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MKN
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
C {devices/lab_pin.sym} 1220 470 0 0 {name=l57 sig_type=std_logic lab=kn}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l58 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l59 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l60 sig_type=std_logic lab=VSSL}
T {keeper, minimum size} 1260 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 700 0 0 {name=MKP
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
C {devices/lab_pin.sym} 1220 670 0 0 {name=l61 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l62 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l63 sig_type=std_logic lab=kp}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l64 sig_type=std_logic lab=VDDL}
T {keeper, minimum size} 1260 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 500 0 0 {name=MOP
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
C {devices/lab_pin.sym} 1620 470 0 0 {name=l65 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l66 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 1620 530 0 0 {name=l67 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 1620 500 0 0 {name=l68 sig_type=std_logic lab=VDDL}
T {QN output inverter, same as the Q one} 1660 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 0 {name=MON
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
C {devices/lab_pin.sym} 1620 670 0 0 {name=l69 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l70 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 1620 730 0 0 {name=l71 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 1620 700 0 0 {name=l72 sig_type=std_logic lab=VSSL}
T {QN output inverter} 1660 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 500 0 0 {name=MRP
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
C {devices/lab_pin.sym} 2020 470 0 0 {name=l73 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l74 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 2020 530 0 0 {name=l75 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2020 500 0 0 {name=l76 sig_type=std_logic lab=VDDL}
T {Q and QN come from equal inverters with equal loads, so a held one and a held zero feed the muxes alike} 2060 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 700 0 0 {name=MRN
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
C {devices/lab_pin.sym} 2020 670 0 0 {name=l77 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l78 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 2020 730 0 0 {name=l79 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 2020 700 0 0 {name=l80 sig_type=std_logic lab=VSSL}
T {Q output inverter} 2060 680 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDDL}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSSL}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=D}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=CK}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=CKB}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=Q}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=QN}
T {Static master-slave flop, captures D on the CK rising edge. Each latch's keeper is clocked, so a pass gate never fights it.} -400 -100 0 0 0.2 0.2 {}
