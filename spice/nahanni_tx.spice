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

* Supply decoupling (design note on the supply decoupling). Each domain
* reaches its source through two bond wires, L_loop = 2 nH across its rails.
* The MOS decaps are nfet gates with source, drain and body on the low rail.
* Their channel and poly resistance is not in the model (no NQS), so each bank
* carries it as a plain resistor, estimated at ss_cold: channel about
* 4.5 kohm/sq in inversion, distributed as Rsq*L/(12*W) with source and drain
* both tied, plus the 48 ohm/sq gate poly contacted at one end, Rsq*W/(3*L).
*   5/2 um gate: 150 + 40 = 190 ohm, 87 fF, tau 16 ps, short against the edge
*   5/5 um gate: 375 + 16 = 390 ohm, 215 fF, tau 85 ps, only for the damper

* VDDL edge decap C0, undamped: each LO edge draws 5 to 7 pC from VDDL in
* 60 to 80 ps, so C0 = 195 pF (175 pF of gate, 20 pF of MIM) dips 25 to 36 mV
* at an edge. Short 5/2 gates, 2100 of them in parallel: 0.09 ohm, so an
* 86 mA burst drops under 10 mV across it.
xdecl_mos VSSL decl_g VSSL VSSL sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=2100 m=2100
rdecl_esr VDDL decl_g 0.09
xdecl_mim VDDL VSSL sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=11 m=11

* VDDL damper: Z0 = sqrt(2 nH / 195 pF) = 3.2 ohm. A separate branch of
* 3.5 C0 = 720 pF (3360 gates of 5/5, 0.12 ohm) in series with 2.0 ohm of
* poly (res_generic_po 48/2: 2.0 ohm at tt, 2.2 at ss_cold, 1.85 at ff_hot),
* 2.1 ohm in all, 0.66 Z0, which is the flattest peak for Cd = 3.5 C0: the
* loop's peak impedance falls from 35 ohm to 2.6 ohm.
xdecl_rd VDDL decl_d sky130_fd_pr__res_generic_po w=48 l=2 mult=1 m=1
rdecl_desr decl_d decl_dg 0.12
xdecl_dmp VSSL decl_dg VSSL VSSL sky130_fd_pr__nfet_01v8 W=5 L=5 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=3360 m=3360

* VDD edge decap C0, undamped: the bias and the current cells draw little
* charge at an edge (VDD's ripple was 7 to 10 mV on the old 60 pF), so
* 60 pF: 40 pF of 5/2 gate (470, 0.4 ohm) and 20 pF of MIM.
xdec_mos VSS dec_g VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=470 m=470
rdec_esr VDD dec_g 0.4
xdec_mim VDD VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=11 m=11

* VDD damper: Z0 = sqrt(2 nH / 60 pF) = 5.8 ohm. 3.5 C0 = 210 pF (1010 gates
* of 5/5, 0.39 ohm) in series with 3.4 ohm of poly (res_generic_po 14/1),
* 3.8 ohm in all, 0.66 Z0.
xdec_rd VDD dec_d sky130_fd_pr__res_generic_po w=14 l=1 mult=1 m=1
rdec_desr dec_d dec_dg 0.39
xdec_dmp VSS dec_dg VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=5 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1010 m=1010

* Ground tie, 1.0 ohm of poly (res_generic_po 48/1) from VSSL to VSS. Without
* it the two domains, each on its two pins (0.5 nH), ring against each other
* through the 1.5 pF or so of wiring between their nets near 4 GHz (Z0 about
* 26 ohm), which moved every rail 200 to 300 mV from its pin at ff_hot. The
* two grounds sit within a millivolt of each other, so it carries no DC.
xgnd_r VSSL VSS sky130_fd_pr__res_generic_po w=48 l=1 mult=1 m=1
.ends nahanni_tx
