** small array netlist for the merge tests
.subckt dac_array VDD VSS VDDL VSSL T1 LO OUTP OUTN
XT1 VDD VSS VDDL VSSL T1 LO OUTP OUTN dac_cell wt=4
.ends

.subckt dac_cell VDD VSS VDDL VSSL D LO OUTP OUTN  wt=16
XD VDDL VSSL D SP driver wt=wt
XM4P OUTP VDD DP VSS sky130_fd_pr__nfet_01v8 L=0.15 W='1*wt' nf=wt m=1
XM3P DP SP COM VSS sky130_fd_pr__nfet_01v8 L=0.15 W='1.8*wt' nf=wt m=1
XM1 COM LO VSS VSS sky130_fd_pr__nfet_01v8 L=2 W='3*wt' nf=wt m=1
.ends

.subckt driver VDDL VSSL IN OUT  wt=16
XM2P OUT x VDDL VDDL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 mult=wt m=wt
XM3P dummy x VDDL VDDL sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 mult='17-wt' m='17-wt'
XM2N OUT x VSSL VSSL sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=wt m=wt
XMK OUT x VSSL VSSL sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 mult=1 m=1
.ends
