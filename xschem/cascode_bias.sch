v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=IBC}
C {opin.sym} -300 -280 0 0 {name=p4 lab=VCAS}
C {sky130_fd_pr/res_generic_m1.sym} 0 -200 0 0 {name=R1 W=1 L=2 model=res_generic_m1 mult=1}
C {lab_pin.sym} 0 -230 0 1 {name=l5 sig_type=std_logic lab=IBC}
C {lab_pin.sym} 0 -170 0 1 {name=l6 sig_type=std_logic lab=VCAS}
T {Met1 link, about 0.25 Ohm, keeps IBC and VCAS as separate nets} -60 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB2 L=0.5 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l7 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 20 30 0 1 {name=l8 sig_type=std_logic lab=stack_tap}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 20 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {Four M2 units at 18 uA each, so VGS matches the cell cascodes} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MB1 L=2.4 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l11 sig_type=std_logic lab=stack_tap}
C {lab_pin.sym} 20 230 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l13 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 20 200 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {Triode; L trims the tap, and so every M1 drain, to 0.40 V at ss_cold} -60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l15 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 400 30 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {20 pF, our MIM area cap, drawn over MD1} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MD1 L=2 W=3600 nf=720 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 30 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l19 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 820 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {About 60 pF gate capacitor under C1, because the Cgd of 255 cascodes needs 80 pF in all for a 1 mV kick} 740 50 0 0 0.2 0.2 {}
