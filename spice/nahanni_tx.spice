* Nahanni-TX top level

.include spice/wire_loads.spice

.subckt nahanni_tx VDD VSS VDDL VSSL IREF LO_IN CLK
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 B0 B1 B2 B3 OUTP OUTN

* bias
xmirror VDD VSS IREF VCAS VB IBC bias_mirror
xcascode VDD VSS IBC VCAS cascode_bias

* LO
xlo VDDL VSSL LO_IN CLK LO LOB WCK lo_driver

* cell array
xarr VDD VSS VDDL VSSL T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 B0 B1 B2 B3
+ LO LOB WCK VB VCAS OUTP OUTN dac_array

xwires VSS LO LOB WCK VB VCAS OUTP OUTN
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 B0 B1 B2 B3 nahanni_wires

* VDDL decoupling, 100 pF of gate and 20 pF of MIM
* Short 5 um gates keep the series resistance near 0.5 ohm, which damps the
* resonance of the decoupling with the 1 nH bond wire near 500 MHz.
xdecl_mos VSSL VDDL VSSL VSSL sky130_fd_pr__nfet_01v8 W=5 L=5 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=480 m=480
xdecl_mim VDDL VSSL sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=11 m=11

* VDD decoupling, 40 pF of gate and 20 pF of MIM
xdec_mos VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=5 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=190 m=190
xdec_mim VDD VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=11 m=11
.ends nahanni_tx
