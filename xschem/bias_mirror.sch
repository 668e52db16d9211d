v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=IREF}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=VCAS}
C {opin.sym} -300 -240 0 0 {name=p5 lab=VB}
C {opin.sym} -300 -200 0 0 {name=p6 lab=IBC}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1 L=4 W=48 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l7 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 230 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l9 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 200 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {Reference diode, wide and long to cut the VDS error of MN2} -60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MN2 L=4 W=48 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l11 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 420 230 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 200 0 0 {name=l13 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 420 200 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {Copy of MN1, 1:1} 340 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MP1 L=2 W=96 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -170 0 1 {name=l16 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 380 -200 0 0 {name=l17 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 420 -200 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {Vdsat near 0.19 V so MP3 holds IBC at 1.3 V with 1.62 V supply} 340 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MP2 L=2 W=96 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -170 0 1 {name=l20 sig_type=std_logic lab=VB}
C {lab_pin.sym} 780 -200 0 0 {name=l21 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 820 -200 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {Master feed, copy of MP1} 740 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MP3 L=2 W=96 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -170 0 1 {name=l24 sig_type=std_logic lab=IBC}
C {lab_pin.sym} 1180 -200 0 0 {name=l25 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 1220 -200 0 1 {name=l26 sig_type=std_logic lab=VDD}
T {IBC feed, copy of MP1} 1140 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MC L=0.5 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l27 sig_type=std_logic lab=VB}
C {lab_pin.sym} 820 130 0 1 {name=l28 sig_type=std_logic lab=master_drain}
C {lab_pin.sym} 780 100 0 0 {name=l29 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 820 100 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {Four M2 units, so the master drain tracks the cells} 740 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MM L=2 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l31 sig_type=std_logic lab=master_drain}
C {lab_pin.sym} 820 330 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 300 0 0 {name=l33 sig_type=std_logic lab=VB}
C {lab_pin.sym} 820 300 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {Four M1 units at 72 uA, 18 uA each} 740 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 1 {name=l35 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1200 230 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {5.5 pF beside the 13 pF of array gates holds the VB kick near 0.1 mV} 1140 250 0 0 0.2 0.2 {}
