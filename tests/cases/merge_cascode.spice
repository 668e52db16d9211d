* output cascode of a weight-4 cell drawn as four 1 um fingers
.subckt dac_array VDD VSS VDDL VSSL T1 LO OUTP OUTN
X0 OUTP VDD xt1_dp VSS sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.34 as=0.17 ps=1.34 w=1 l=0.15
X1 xt1_dp VDD OUTP VSS sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.34 as=0.17 ps=1.34 w=1 l=0.15
X2 OUTP VDD xt1_dp VSS sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.34 as=0.17 ps=1.34 w=1 l=0.15
X3 OUTP VDD xt1_dp VSS sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.34 as=0.17 ps=1.34 w=1 l=0.15
.ends dac_array
