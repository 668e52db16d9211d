* small extraction for the merge tests
.subckt dac_array VDD VSS VDDL VSSL T1 LO OUTP OUTN
X0 xt1_dp xt1_sp xt1_com VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.1 as=0.6 ps=4.2 w=1.8 l=0.15
X1 xt1_com xt1_sp xt1_dp VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.2 as=0.3 ps=2.1 w=1.8 l=0.15
X2 xt1_dp xt1_sp xt1_com VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.1 as=0.6 ps=4.2 w=1.8 l=0.15
X3 xt1_dp xt1_sp xt1_com VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.1 as=0.6 ps=4.2 w=1.8 l=0.15
X4 xt1_dp xt1_sp xt1_com VSS sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.2 as=0.15 ps=1.2 w=0.9 l=0.15
X5 xt1_dp xt1_sp xt1_com VSS sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.2 as=0.15 ps=1.2 w=0.9 l=0.15
Cw0 xt1_sp VSS 1.5e-15
X6 xt1_sp xt1_xd_x VDDL VDDL sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.42 l=0.15
X7 VDDL xt1_xd_x xt1_sp VDDL sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.42 l=0.15
X8 xt1_sp xt1_xd_x VDDL VDDL sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.4 as=3.1 ps=31.4 w=0.42 l=0.15
X9 xt1_xd_dummy xt1_xd_x VDDL VDDL sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.42 l=0.15
X10 xt1_xd_dummy xt1_xd_x VDDL VDDL sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.42 l=0.15
X11 xt1_sp xt1_xd_x VSSL VSSL sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.42 l=0.15
X12 xt1_sp xt1_xd_x VSSL VSSL sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.42 l=1
X13 xt1_com LO VSS VSS sky130_fd_pr__nfet_01v8 ad=1.02 pd=6.68 as=1.02 ps=6.68 w=3 l=2
X14 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.02 pd=6.68 as=1.02 ps=6.68 w=3 l=2
X15 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.02 pd=6.68 as=1.02 ps=6.68 w=3 l=2
Cw1 LO OUTP 2.1f
.ends dac_array
