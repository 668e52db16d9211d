** small cell netlist for the layout script's reader
.subckt dac_cell VDD VSS VDDL VSSL D LO LOB WCK VB VCAS OUTP OUTN  wt=16
XM4P OUTP VDD DP VSS sky130_fd_pr__nfet_01v8 L=0.15 W='1*wt' nf=wt ad='int((nf+1)/2) * W/nf * 0.29' m=1
XM4N OUTN VDD DN VSS sky130_fd_pr__nfet_01v8 L=0.15 W='1*wt' nf=wt m=1
XM3P DP SP COM VSS sky130_fd_pr__nfet_01v8 L=0.15 W='1.8*wt' nf=wt m=1
XM3N DN SN COM VSS sky130_fd_pr__nfet_01v8 L=0.15 W='1.8*wt' nf=wt m=1
XM2 COM VCAS NS VSS sky130_fd_pr__nfet_01v8 L=0.5 W='3*wt' nf=wt m=1
XM1 NS VB VSS VSS sky130_fd_pr__nfet_01v8 L=2 W='3*wt' nf=wt m=1
XDP VDDL VSSL D SP slice wt=wt
XDN VDDL VSSL LO SN slice wt=wt
.ends

.subckt slice VDDL VSSL IN OUT  wt=16
XMP OUT IN VDDL VDDL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 mult=wt m=wt
XMN OUT IN VSSL VSSL sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m='17-wt'
.ends
