** small array netlist for the annotation tests
.subckt dac_array VDDL VSSL T1 B0 LO OUTP OUTN
XT1 VDDL VSSL T1 LO OUTP OUTN dac_cell wt=16
XB0 VDDL VSSL B0 LO OUTP OUTN dac_cell wt=1
.ends

.subckt dac_cell VDDL VSSL D LO OUTP OUTN  wt=16
XMP VDDL VSSL D SP driver wt=wt
XMN VDDL VSSL LO SN driver wt=wt
XM3P OUTP SP COM VSSL sky130_fd_pr__nfet_01v8 L=0.15 W='1.8*wt' nf=wt m=1
XM3N OUTN SN COM VSSL sky130_fd_pr__nfet_01v8 L=0.15 W='1.8*wt' nf=wt m=1
.ends

.subckt driver VDDL VSSL IN OUT  wt=16
XM2P OUT IN VDDL VDDL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 mult=wt m=wt
XM2N OUT IN f VSSL sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult='17-wt' m='17-wt'
.ends
