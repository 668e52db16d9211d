* extraction with a transistor line cut short
.subckt dac_array VDD VSS VDDL VSSL T1 LO OUTP OUTN
X0 xt1_dp xt1_sp xt1_com VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.1 as=0.6 ps=4.2 w=1.8 l=0.15
X1 xt1_dp xt1_sp xt1_com sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.1 as=0.6 ps=4.2 w=1.8 l=0.15
.ends dac_array
