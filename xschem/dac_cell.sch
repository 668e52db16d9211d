v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {retime_flop.sym} 0 0 0 0 {name=XFA}
C {devices/lab_pin.sym} -80 0 0 0 {name=l1 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -80 20 0 0 {name=l2 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} -80 40 0 0 {name=l3 sig_type=std_logic lab=QC}
C {devices/lab_pin.sym} -80 60 0 0 {name=l4 sig_type=std_logic lab=LOB}
C {devices/lab_pin.sym} -80 80 0 0 {name=l5 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 80 0 0 0 {name=l6 sig_type=std_logic lab=QA}
C {devices/lab_pin.sym} 80 20 0 0 {name=l7 sig_type=std_logic lab=QAN}
T {flop A captures on the LO falling edge} -60 -60 0 0 0.2 0.2 {}
C {retime_flop.sym} 0 300 0 0 {name=XFB}
C {devices/lab_pin.sym} -80 300 0 0 {name=l8 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -80 320 0 0 {name=l9 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} -80 340 0 0 {name=l10 sig_type=std_logic lab=QC}
C {devices/lab_pin.sym} -80 360 0 0 {name=l11 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} -80 380 0 0 {name=l12 sig_type=std_logic lab=LOB}
C {devices/lab_pin.sym} 80 300 0 0 {name=l13 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 80 320 0 0 {name=l14 sig_type=std_logic lab=QBN}
T {flop B captures on the LO rising edge} -60 240 0 0 0.2 0.2 {}
C {steer_mux.sym} 400 0 0 0 {name=XMP}
C {devices/lab_pin.sym} 320 0 0 0 {name=l15 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 320 20 0 0 {name=l16 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 320 40 0 0 {name=l17 sig_type=std_logic lab=QA}
C {devices/lab_pin.sym} 320 60 0 0 {name=l18 sig_type=std_logic lab=QBN}
C {devices/lab_pin.sym} 320 80 0 0 {name=l19 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 320 100 0 0 {name=l20 sig_type=std_logic lab=LOB}
C {devices/lab_pin.sym} 480 0 0 0 {name=l21 sig_type=std_logic lab=XP}
T {XP = not (LO ? QA : not QB)} 340 -60 0 0 0.2 0.2 {}
C {steer_mux.sym} 400 300 0 0 {name=XMN}
C {devices/lab_pin.sym} 320 300 0 0 {name=l22 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 320 320 0 0 {name=l23 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 320 340 0 0 {name=l24 sig_type=std_logic lab=QAN}
C {devices/lab_pin.sym} 320 360 0 0 {name=l25 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 320 380 0 0 {name=l26 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 320 400 0 0 {name=l27 sig_type=std_logic lab=LOB}
C {devices/lab_pin.sym} 480 300 0 0 {name=l28 sig_type=std_logic lab=XN}
C {switch_driver.sym} 800 0 0 0 {name=XDP wt=wt}
C {devices/lab_pin.sym} 720 0 0 0 {name=l29 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 720 20 0 0 {name=l30 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 720 40 0 0 {name=l31 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 880 0 0 0 {name=l32 sig_type=std_logic lab=SP}
C {switch_driver.sym} 800 300 0 0 {name=XDN wt=wt}
C {devices/lab_pin.sym} 720 300 0 0 {name=l33 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 720 320 0 0 {name=l34 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 720 340 0 0 {name=l35 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 880 300 0 0 {name=l36 sig_type=std_logic lab=SN}
T {driver slices and switch fingers scale with the weight, so every cell moves charge in proportion to its current} 740 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M4P
L=0.15
W="'1*wt'"
nf=wt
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
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l37 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l39 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {1 um per unit keeps VGS4 below VGS3, so the switch drain stays above its source, with little output capacitance} 1360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M4N
L=0.15
W="'1*wt'"
nf=wt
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
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l41 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l43 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {matches M4P} 1860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=M3P
L=0.15
W="'1.8*wt'"
nf=wt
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
C {devices/lab_pin.sym} 1320 170 0 0 {name=l45 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l46 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l47 sig_type=std_logic lab=COM}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {1.8 um per unit so the switch charge scales with the weight, clear of the broken 5 to 7 um bin at every weight, and the unary common node above the ss_cold headroom rule} 1360 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M3N
L=0.15
W="'1.8*wt'"
nf=wt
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
C {devices/lab_pin.sym} 1820 170 0 0 {name=l49 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l50 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l51 sig_type=std_logic lab=COM}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {matches M3P} 1860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=M2
L=0.5
W="'3*wt'"
nf=wt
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
C {devices/lab_pin.sym} 1320 370 0 0 {name=l53 sig_type=std_logic lab=COM}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l54 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1320 430 0 0 {name=l55 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {unit 3/0.5, shared with the bias master} 1360 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=M1
L=2
W="'3*wt'"
nf=wt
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
C {devices/lab_pin.sym} 1320 570 0 0 {name=l57 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l58 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {unit 3/2 for 0.9 percent unit matching, shared with the bias master} 1360 580 0 0 0.2 0.2 {}
C {retime_flop.sym} 0 -400 0 0 {name=XFC}
C {devices/lab_pin.sym} -80 -400 0 0 {name=l900 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -80 -380 0 0 {name=l901 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} -80 -360 0 0 {name=l902 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} -80 -340 0 0 {name=l903 sig_type=std_logic lab=WCKB}
C {devices/lab_pin.sym} -80 -320 0 0 {name=l904 sig_type=std_logic lab=WCK}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l905 sig_type=std_logic lab=QC}
C {devices/lab_pin.sym} 80 -380 0 0 {name=l906 sig_type=std_logic lab=QCN}
T {flop C takes the word on the WCK falling edge} -60 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MWP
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
C {devices/lab_pin.sym} 420 -430 0 0 {name=l500 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l501 sig_type=std_logic lab=WCK}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l502 sig_type=std_logic lab=WCKB}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l503 sig_type=std_logic lab=VDDL}
T {local WCK inverter, one small gate on the WCK line per cell} 460 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MWN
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
C {devices/lab_pin.sym} 420 -230 0 0 {name=l504 sig_type=std_logic lab=WCKB}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l505 sig_type=std_logic lab=WCK}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l506 sig_type=std_logic lab=VSSL}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l507 sig_type=std_logic lab=VSSL}
T {local WCK inverter} 460 -220 0 0 0.2 0.2 {}
C {devices/iopin.sym} -500 0 0 0 {name=p61 lab=VDD}
C {devices/iopin.sym} -500 40 0 0 {name=p62 lab=VSS}
C {devices/iopin.sym} -500 80 0 0 {name=p63 lab=VDDL}
C {devices/iopin.sym} -500 120 0 0 {name=p64 lab=VSSL}
C {devices/ipin.sym} -500 160 0 0 {name=p65 lab=D}
C {devices/ipin.sym} -500 200 0 0 {name=p66 lab=LO}
C {devices/ipin.sym} -500 240 0 0 {name=p67 lab=LOB}
C {devices/ipin.sym} -500 260 0 0 {name=p72 lab=WCK}
C {devices/ipin.sym} -500 280 0 0 {name=p68 lab=VB}
C {devices/ipin.sym} -500 320 0 0 {name=p69 lab=VCAS}
C {devices/iopin.sym} -500 360 0 0 {name=p70 lab=OUTP}
C {devices/iopin.sym} -500 400 0 0 {name=p71 lab=OUTN}
