Nahanni-TX static INL by operating points
* LO_IN is held high, so each cell's switches follow flop A and the array is
* a static DAC. Each code is one operating point, set by altering the code
* source, so the run keeps one mismatch draw. The 21 states build every code
* by superposition, four codes check it, and code 0 comes again at the end.

.include spice/nahanni_tx.spice

* supplies, each through its bond wire and trace
vdd_src vdd_src 0 {vdd}
lvdd vdd_src vdd_bond 1n
rvdd vdd_bond VDD 0.1
vss_src vss_src 0 0
lvss vss_src vss_bond 1n
rvss vss_bond VSS 0.1
vddl_src vddl_src 0 {vddl}
lvddl vddl_src vddl_bond 1n
rvddl vddl_bond VDDL 0.1
vssl_src vssl_src 0 0
lvssl vssl_src vssl_bond 1n
rvssl vssl_bond VSSL 0.1

* reference current with its source's own 1 Mohm and 1 pF
iref vdd_src IREF 72u
rref vdd_src IREF 1meg
cref vdd_src IREF 1p

* LO held high and CLK held low through their 50 ohm sources
vlo lo_src 0 {vddl}
rlo lo_src LO_IN 50
vclk clk_src 0 0
rclk clk_src CLK 50

* 100 ohm to VDD on each side
vmeter_p vdd_src load_p 0
rload_p load_p OUTP 100
vmeter_n vdd_src load_n 0
rload_n load_n OUTN 100

.include benches/inl_state.spice

xdut VDD VSS VDDL VSSL IREF LO_IN CLK
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 B0 B1 B2 B3 OUTP OUTN nahanni_tx

* Without a shunt some codes fail gmin and source stepping and fall back to a
* transient operating point. rshunt puts 1 nS from every node to ground at
* every point, with or without gmin stepping, so each point is independent
* of the one before (design note on INL operating points).
.options rshunt=1e9

.control
set num_threads=1
set numdgt=12
foreach code 0 1 2 4 8 16 32 48 64 80 96 112 128 144 160 176 192 208 224 240 255 64 127 128 191 0
  alter vcode dc = $code
  destroy all
  op
  let inl_code = $code
  print inl_code v(vddl_src) i(vmeter_p) i(vmeter_n) v(xdut.lo) v(xdut.lob) >> inl_ops.txt
  foreach cell t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3
    print v(xdut.xarr.x{$cell}_xfa_m) v(xdut.xarr.x{$cell}_xfa_s) i(vhold_{$cell}_a) >> inl_ops.txt
    print v(xdut.xarr.x{$cell}_xfb_m) v(xdut.xarr.x{$cell}_xfb_s) i(vhold_{$cell}_b) >> inl_ops.txt
  end
end
.endc
.end
