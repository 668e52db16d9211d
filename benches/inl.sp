Nahanni-TX static INL by operating points
* LO_IN is held high, so each cell's switches follow flop A and the array is
* a static DAC. Each code is one operating point, set by altering the code
* source, so the run keeps one mismatch draw. The 21 states build every code
* by superposition, four codes check it, and code 0 comes again at the end.

* LO held high
vlo lo_src 0 {vddl}
.include benches/held_lo.spice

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
