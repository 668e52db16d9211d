v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {wck_flop.sym} 0 1100 0 0 {name=XFW}
C {devices/lab_pin.sym} -80 1100 0 0 {name=lw0 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -80 1120 0 0 {name=lw1 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} -80 1140 0 0 {name=lw2 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} -80 1160 0 0 {name=lw3 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} -80 1180 0 0 {name=lw4 sig_type=std_logic lab=LOB}
C {devices/lab_pin.sym} 80 1100 0 0 {name=lw5 sig_type=std_logic lab=wq}
C {devices/lab_pin.sym} 80 1120 0 0 {name=lw6 sig_type=std_logic lab=wqn}
T {word clock flop samples CLK on the LO rising edge, half an LO period from either CLK edge, so QC moves in the middle of an LO half period} -60 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 1100 0 0 {name=MPW1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 270 1070 0 0 {name=l500 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 230 1100 0 0 {name=l501 sig_type=std_logic lab=wq}
C {devices/lab_pin.sym} 270 1130 0 0 {name=l502 sig_type=std_logic lab=wb}
C {devices/lab_pin.sym} 270 1100 0 0 {name=l503 sig_type=std_logic lab=VDDL}
T {WCK buffer stage 1, 3/1 um} 310 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 1300 0 0 {name=MNW1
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 270 1270 0 0 {name=l504 sig_type=std_logic lab=wb}
C {devices/lab_pin.sym} 230 1300 0 0 {name=l505 sig_type=std_logic lab=wq}
C {devices/lab_pin.sym} 270 1330 0 0 {name=l506 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 270 1300 0 0 {name=l507 sig_type=std_logic lab=VSSL}
T {WCK buffer stage 1} 310 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1100 0 0 {name=MPW2
L=0.15
W=12
nf=3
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
C {devices/lab_pin.sym} 520 1070 0 0 {name=l508 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 480 1100 0 0 {name=l509 sig_type=std_logic lab=wb}
C {devices/lab_pin.sym} 520 1130 0 0 {name=l510 sig_type=std_logic lab=WCK}
C {devices/lab_pin.sym} 520 1100 0 0 {name=l511 sig_type=std_logic lab=VDDL}
T {stage 2, 12/4 um: edges near 200 ps, because a faster WCK edge moved the unary switches 7 ps against the binary ones at ss_cold} 560 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1300 0 0 {name=MNW2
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 1270 0 0 {name=l512 sig_type=std_logic lab=WCK}
C {devices/lab_pin.sym} 480 1300 0 0 {name=l513 sig_type=std_logic lab=wb}
C {devices/lab_pin.sym} 520 1330 0 0 {name=l514 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 520 1300 0 0 {name=l515 sig_type=std_logic lab=VSSL}
T {WCK buffer stage 2} 560 1280 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -600 0 0 {name=p1 lab=VDDL}
C {devices/iopin.sym} -300 -560 0 0 {name=p2 lab=VSSL}
C {devices/ipin.sym} -300 -520 0 0 {name=p3 lab=LO_IN}
C {devices/ipin.sym} -300 -500 0 0 {name=p6 lab=CLK}
C {devices/opin.sym} -300 -480 0 0 {name=p4 lab=LO}
C {devices/opin.sym} -300 -440 0 0 {name=p5 lab=LOB}
C {devices/opin.sym} -300 -420 0 0 {name=p7 lab=WCK}
C {sky130_fd_pr/pfet_01v8.sym} 0 -210 0 0 {name=MP1
L=0.15
W=11.4
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l1 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l2 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l3 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -20 -210 0 0 {name=l4 sig_type=std_logic lab=LO_IN}
C {sky130_fd_pr/nfet_01v8.sym} 0 -90 0 0 {name=MN1
L=0.15
W=3.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l5 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l6 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l7 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} -20 -90 0 0 {name=l8 sig_type=std_logic lab=LO_IN}
T {stage 1, 3.6/11.4 um: about 11 fF on LO_IN, nfet trimmed for 50% LO duty} -40 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -460 0 0 {name=MPA2
L=0.15
W=9
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 270 -490 0 1 {name=l9 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 270 -430 0 1 {name=l10 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 270 -460 0 1 {name=l11 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 230 -460 0 0 {name=l12 sig_type=std_logic lab=n1}
C {sky130_fd_pr/nfet_01v8.sym} 250 -340 0 0 {name=MNA2
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 270 -370 0 1 {name=l13 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 270 -310 0 1 {name=l14 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 270 -340 0 1 {name=l15 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 230 -340 0 0 {name=l16 sig_type=std_logic lab=n1}
T {stage 2, 3/9 um: fan-out near 3 into stage 3} 210 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -460 0 0 {name=MPA3
L=0.15
W=24
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -490 0 1 {name=l17 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l18 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 520 -460 0 1 {name=l19 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 480 -460 0 0 {name=l20 sig_type=std_logic lab=a2}
C {sky130_fd_pr/nfet_01v8.sym} 500 -340 0 0 {name=MNA3
L=0.15
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l21 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 520 -310 0 1 {name=l22 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 520 -340 0 1 {name=l23 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 480 -340 0 0 {name=l24 sig_type=std_logic lab=a2}
T {stage 3, 8/24 um: fan-out near 3} 460 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 -460 0 0 {name=MPA4
L=0.15
W=65
nf=13
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 770 -490 0 1 {name=l25 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 770 -430 0 1 {name=l26 sig_type=std_logic lab=a4}
C {devices/lab_pin.sym} 770 -460 0 1 {name=l27 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 730 -460 0 0 {name=l28 sig_type=std_logic lab=a3}
C {sky130_fd_pr/nfet_01v8.sym} 750 -340 0 0 {name=MNA4
L=0.15
W=21
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 770 -370 0 1 {name=l29 sig_type=std_logic lab=a4}
C {devices/lab_pin.sym} 770 -310 0 1 {name=l30 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 770 -340 0 1 {name=l31 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 730 -340 0 0 {name=l32 sig_type=std_logic lab=a3}
T {stage 4, 21/65 um: fan-out near 3, pfet width sets the LO/LOB skew} 710 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -460 0 0 {name=MPA5
L=0.15
W=180
nf=36
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -490 0 1 {name=l33 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l34 sig_type=std_logic lab=LOB}
C {devices/lab_pin.sym} 1020 -460 0 1 {name=l35 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 980 -460 0 0 {name=l36 sig_type=std_logic lab=a4}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -340 0 0 {name=MNA5
L=0.15
W=56
nf=14
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l37 sig_type=std_logic lab=LOB}
C {devices/lab_pin.sym} 1020 -310 0 1 {name=l38 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 1020 -340 0 1 {name=l39 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 980 -340 0 0 {name=l40 sig_type=std_logic lab=a4}
T {stage 5, 56/180 um: fan-out near 2.4 into 0.4 pF, edges under 80 ps at ss_cold} 960 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 60 0 0 {name=MNB2
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 270 30 0 1 {name=l41 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 270 90 0 1 {name=l42 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 270 60 0 1 {name=l43 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 230 60 0 0 {name=l44 sig_type=std_logic lab=VDDL}
C {sky130_fd_pr/pfet_01v8.sym} 250 -60 0 0 {name=MPB2
L=0.15
W=22.5
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 270 -90 0 1 {name=l45 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l46 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 270 -60 0 1 {name=l47 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 230 -60 0 0 {name=l48 sig_type=std_logic lab=VSSL}
T {always-on pass gate, 3/22.5 um: matches stage 2 delay in the LO rail} 210 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -60 0 0 {name=MPB3
L=0.15
W=24
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -90 0 1 {name=l49 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l50 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 520 -60 0 1 {name=l51 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l52 sig_type=std_logic lab=b2}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=MNB3
L=0.15
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 30 0 1 {name=l53 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 520 90 0 1 {name=l54 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 520 60 0 1 {name=l55 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 480 60 0 0 {name=l56 sig_type=std_logic lab=b2}
T {stage 3, 8/24 um: fan-out near 3} 460 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 -60 0 0 {name=MPB4
L=0.15
W=65
nf=13
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 770 -90 0 1 {name=l57 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 770 -30 0 1 {name=l58 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 770 -60 0 1 {name=l59 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 730 -60 0 0 {name=l60 sig_type=std_logic lab=b3}
C {sky130_fd_pr/nfet_01v8.sym} 750 60 0 0 {name=MNB4
L=0.15
W=21
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 770 30 0 1 {name=l61 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 770 90 0 1 {name=l62 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 770 60 0 1 {name=l63 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 730 60 0 0 {name=l64 sig_type=std_logic lab=b3}
T {stage 4, 21/65 um: fan-out near 3, pfet width sets the LO/LOB skew} 710 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -60 0 0 {name=MPB5
L=0.15
W=180
nf=36
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -90 0 1 {name=l65 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l66 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 1020 -60 0 1 {name=l67 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 980 -60 0 0 {name=l68 sig_type=std_logic lab=b4}
C {sky130_fd_pr/nfet_01v8.sym} 1000 60 0 0 {name=MNB5
L=0.15
W=56
nf=14
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l69 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 1020 90 0 1 {name=l70 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 1020 60 0 1 {name=l71 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 980 60 0 0 {name=l72 sig_type=std_logic lab=b4}
T {stage 5, 56/180 um: fan-out near 2.4 into 0.4 pF, edges under 80 ps at ss_cold} 960 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 375 340 0 0 {name=MPX2A
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 395 310 0 1 {name=l73 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 395 370 0 1 {name=l74 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 395 340 0 1 {name=l75 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 355 340 0 0 {name=l76 sig_type=std_logic lab=a2}
C {sky130_fd_pr/nfet_01v8.sym} 375 460 0 0 {name=MNX2A
L=0.15
W=1.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 395 430 0 1 {name=l77 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 395 490 0 1 {name=l78 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 395 460 0 1 {name=l79 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 355 460 0 0 {name=l80 sig_type=std_logic lab=a2}
T {cross pair 2, 1.3/4 um: about 40% of stage 2} 335 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 375 640 0 0 {name=MPX2B
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 395 610 0 1 {name=l81 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 395 670 0 1 {name=l82 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 395 640 0 1 {name=l83 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 355 640 0 0 {name=l84 sig_type=std_logic lab=b2}
C {sky130_fd_pr/nfet_01v8.sym} 375 760 0 0 {name=MNX2B
L=0.15
W=1.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 395 730 0 1 {name=l85 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 395 790 0 1 {name=l86 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 395 760 0 1 {name=l87 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 355 760 0 0 {name=l88 sig_type=std_logic lab=b2}
T {cross pair 2, 1.3/4 um: about 40% of stage 2} 335 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 625 340 0 0 {name=MPX3A
L=0.15
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 645 310 0 1 {name=l89 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 645 370 0 1 {name=l90 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 645 340 0 1 {name=l91 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 605 340 0 0 {name=l92 sig_type=std_logic lab=a3}
C {sky130_fd_pr/nfet_01v8.sym} 625 460 0 0 {name=MNX3A
L=0.15
W=2.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 645 430 0 1 {name=l93 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 645 490 0 1 {name=l94 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 645 460 0 1 {name=l95 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 605 460 0 0 {name=l96 sig_type=std_logic lab=a3}
T {cross pair 3, 2.6/8 um: a third of stage 3} 585 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 625 640 0 0 {name=MPX3B
L=0.15
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 645 610 0 1 {name=l97 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 645 670 0 1 {name=l98 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 645 640 0 1 {name=l99 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 605 640 0 0 {name=l100 sig_type=std_logic lab=b3}
C {sky130_fd_pr/nfet_01v8.sym} 625 760 0 0 {name=MNX3B
L=0.15
W=2.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 645 730 0 1 {name=l101 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 645 790 0 1 {name=l102 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 645 760 0 1 {name=l103 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 605 760 0 0 {name=l104 sig_type=std_logic lab=b3}
T {cross pair 3, 2.6/8 um: a third of stage 3} 585 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 875 340 0 0 {name=MPX4A
L=0.15
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 895 310 0 1 {name=l105 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 895 370 0 1 {name=l106 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 895 340 0 1 {name=l107 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 855 340 0 0 {name=l108 sig_type=std_logic lab=a4}
C {sky130_fd_pr/nfet_01v8.sym} 875 460 0 0 {name=MNX4A
L=0.15
W=6.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 895 430 0 1 {name=l109 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 895 490 0 1 {name=l110 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 895 460 0 1 {name=l111 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 855 460 0 0 {name=l112 sig_type=std_logic lab=a4}
T {cross pair 4, 6.5/20 um: a third of stage 4} 835 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 875 640 0 0 {name=MPX4B
L=0.15
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 895 610 0 1 {name=l113 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 895 670 0 1 {name=l114 sig_type=std_logic lab=a4}
C {devices/lab_pin.sym} 895 640 0 1 {name=l115 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 855 640 0 0 {name=l116 sig_type=std_logic lab=b4}
C {sky130_fd_pr/nfet_01v8.sym} 875 760 0 0 {name=MNX4B
L=0.15
W=6.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 895 730 0 1 {name=l117 sig_type=std_logic lab=a4}
C {devices/lab_pin.sym} 895 790 0 1 {name=l118 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 895 760 0 1 {name=l119 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 855 760 0 0 {name=l120 sig_type=std_logic lab=b4}
T {cross pair 4, 6.5/20 um: a third of stage 4} 835 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1125 340 0 0 {name=MPX5A
L=0.15
W=24
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1145 310 0 1 {name=l121 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 1145 370 0 1 {name=l122 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 1145 340 0 1 {name=l123 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 1105 340 0 0 {name=l124 sig_type=std_logic lab=LOB}
C {sky130_fd_pr/nfet_01v8.sym} 1125 460 0 0 {name=MNX5A
L=0.15
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1145 430 0 1 {name=l125 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 1145 490 0 1 {name=l126 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 1145 460 0 1 {name=l127 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 1105 460 0 0 {name=l128 sig_type=std_logic lab=LOB}
T {cross pair 5, 8/24 um: a seventh of stage 5, pulls LO and LOB crossings together} 1085 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1125 640 0 0 {name=MPX5B
L=0.15
W=24
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1145 610 0 1 {name=l129 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 1145 670 0 1 {name=l130 sig_type=std_logic lab=LOB}
C {devices/lab_pin.sym} 1145 640 0 1 {name=l131 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 1105 640 0 0 {name=l132 sig_type=std_logic lab=LO}
C {sky130_fd_pr/nfet_01v8.sym} 1125 760 0 0 {name=MNX5B
L=0.15
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1145 730 0 1 {name=l133 sig_type=std_logic lab=LOB}
C {devices/lab_pin.sym} 1145 790 0 1 {name=l134 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 1145 760 0 1 {name=l135 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 1105 760 0 0 {name=l136 sig_type=std_logic lab=LO}
T {cross pair 5, 8/24 um: a seventh of stage 5, pulls LO and LOB crossings together} 1085 810 0 0 0.2 0.2 {}
