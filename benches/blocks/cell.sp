* Nahanni-TX cell testbench: the array behind the LO driver, and held-data cells of every weight

.param per=2.4814n half={per/2} tclk={2*per} tdelay=0.4n
.param tclk0={tdelay + half + 30p}
.param tout=3.8n

* wiring of the cells' inner nets against the estimate; --at cell_wire_scale=2 doubles it
.param cell_wire_scale=1
vscale wire_scale 0 {cell_wire_scale}

* supplies
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vvddl_lo vddl_lo 0 {vddl}
vvddl_held vddl_held 0 {vddl}

* LO_IN and CLK through 50 ohm, 60 ps edges; CLK rises on an LO_IN falling edge
vlo lo_src 0 pulse(0 {vddl} {tdelay} 60p 60p {half - 60p} {per})
rlo lo_src lo_in 50
vclk clk_src 0 pulse(0 {vddl} {tdelay + half} 60p 60p {per - 60p} {tclk})
rclk clk_src clk 50
xlodrv vddl_lo 0 lo_in clk lo lob wck lo_driver
clo lo 0 0.1p
clob lob 0 0.1p
cwck wck 0 0.1p
vmlo lo lo_cells 0
vmlob lob lob_cells 0

* data at the latest time the logic may move it, toggling every word
vd d_src 0 pulse(0 {vddl} {tclk0 + tout} 80p 80p {tclk - 80p} {2*tclk})
rd d_src d 50

* bias replicas: 4-unit high-swing master for VB, M2 replica on a 0.4 V source for VCAS
ivb vdd vb 72u
xmb2 vb vcas nb 0 sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 nrd=0.024 nrs=0.024
xmb1 nb vb 0 0 sky130_fd_pr__nfet_01v8 L=2 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 nrd=0.024 nrs=0.024
ivc vdd vcas 72u
xmc2 vcas vcas nc 0 sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 nrd=0.024 nrs=0.024
vnc nc 0 0.4
cvb vb 0 10p
cvc vcas 0 10p

* T1 takes the data; T2..T8 and every binary cell hold D = 1, T9..T15 D = 0.
* Outputs to VDD through 100 ohm.
xdut vdd 0 vddl 0 d vddl vddl vddl vddl vddl vddl vddl 0 0 0 0 0 0 0
+ vddl vddl vddl vddl lo_cells lob_cells wck vb vcas outp outn dac_array
rp vdd outp 100
rn vdd outn 100

* held-data cells of every weight with D = 1 and D = 0, on their own LO, word
* clock and VDDL, outputs held at a quiet level through ammeters
vlo2 lo2_src 0 pulse(0 {vddl} {tdelay} 60p 60p {half - 60p} {per})
vlob2 lob2_src 0 pulse({vddl} 0 {tdelay} 60p 60p {half - 60p} {per})
vwck2 wck2_src 0 pulse(0 {vddl} {tdelay + per} 60p 60p {per - 60p} {tclk})
rlo2 lo2_src lo2 50
rlob2 lob2_src lob2 50
rwck2 wck2_src wck2 50
vhold hold 0 {vdd - 0.2}
.subckt held_pair VDD VDDL LO LOB WCK VB VCAS HOLD wt=16
xone VDD 0 VDDL 0 VDDL LO LOB WCK VB VCAS op1 on1 dac_cell wt={wt}
xzero VDD 0 VDDL 0 0 LO LOB WCK VB VCAS op0 on0 dac_cell wt={wt}
vp1 HOLD op1 0
vn1 HOLD on1 0
vp0 HOLD op0 0
vn0 HOLD on0 0
.ends held_pair
xh16 vdd vddl_held lo2 lob2 wck2 vb vcas hold held_pair wt=16
xh8 vdd vddl_held lo2 lob2 wck2 vb vcas hold held_pair wt=8
xh4 vdd vddl_held lo2 lob2 wck2 vb vcas hold held_pair wt=4
xh2 vdd vddl_held lo2 lob2 wck2 vb vcas hold held_pair wt=2
xh1 vdd vddl_held lo2 lob2 wck2 vb vcas hold held_pair wt=1

.ic v(xlodrv.xfw.m)=0 v(xlodrv.xfw.s)={vddl}
.nodeset v(xdut.xt1.xfc.m)=0 v(xdut.xt1.xfa.m)=0 v(xdut.xt1.xfb.m)=0

.control
set num_threads=1
save v(wire_scale) v(lo) v(lob) v(clk) v(wck) v(d) v(vdd) v(outp)
+ v(xdut.xt1.qc) v(xdut.xt1.com) v(xdut.xt1.ns) v(xdut.xt1.dp)
+ v(xdut.xt1.sp) v(xdut.xt1.sn) v(xdut.xt2.sp) v(xdut.xt2.sn) v(xdut.xb3.sp) v(xdut.xb3.sn) v(xdut.xb2.sp) v(xdut.xb2.sn)
+ v(xdut.xb1.sp) v(xdut.xb1.sn) v(xdut.xb0.sp) v(xdut.xb0.sn)
+ v(xdut.xb3.com) v(xdut.xb2.com) v(xdut.xb1.com) v(xdut.xb0.com)
+ i(vvddl) i(vvddl_lo) i(vvddl_held) i(vmlo) i(vmlob)
+ i(v.xh16.vp1) i(v.xh16.vn1) i(v.xh16.vp0) i(v.xh16.vn0)
+ i(v.xh8.vp1) i(v.xh8.vn1) i(v.xh8.vp0) i(v.xh8.vn0)
+ i(v.xh4.vp1) i(v.xh4.vn1) i(v.xh4.vp0) i(v.xh4.vn0)
+ i(v.xh2.vp1) i(v.xh2.vn1) i(v.xh2.vp0) i(v.xh2.vn0)
+ i(v.xh1.vp1) i(v.xh1.vn1) i(v.xh1.vp0) i(v.xh1.vn0)
+ @m.xdut.xt1.xm3p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xt1.xm3n.msky130_fd_pr__nfet_01v8[id] @m.xdut.xt2.xm3p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xt2.xm3n.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xt3.xm3p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xt3.xm3n.msky130_fd_pr__nfet_01v8[id] @m.xdut.xt4.xm3p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xt4.xm3n.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xt5.xm3p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xt5.xm3n.msky130_fd_pr__nfet_01v8[id] @m.xdut.xt6.xm3p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xt6.xm3n.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xt7.xm3p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xt7.xm3n.msky130_fd_pr__nfet_01v8[id] @m.xdut.xt8.xm3p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xt8.xm3n.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xt9.xm3p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xt9.xm3n.msky130_fd_pr__nfet_01v8[id] @m.xdut.xt10.xm3p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xt10.xm3n.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xt11.xm3p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xt11.xm3n.msky130_fd_pr__nfet_01v8[id] @m.xdut.xt12.xm3p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xt12.xm3n.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xt13.xm3p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xt13.xm3n.msky130_fd_pr__nfet_01v8[id] @m.xdut.xt14.xm3p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xt14.xm3n.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xt15.xm3p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xt15.xm3n.msky130_fd_pr__nfet_01v8[id] @m.xdut.xb3.xm3p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xb3.xm3n.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xb2.xm3p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xb2.xm3n.msky130_fd_pr__nfet_01v8[id] @m.xdut.xb1.xm3p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xb1.xm3n.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xb0.xm3p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xb0.xm3n.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xt1.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xt1.xm2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xt1.xm4p.msky130_fd_pr__nfet_01v8[vdsat]
tran 5p 28n

let per = 2.4814e-9
let tclk = 2*per
let t0 = 0.4e-9 + 4*per
let t1 = t0 + 6*per
meas tran vsup avg v(vdd) from=0 to=1n
meas tran cell_wire_scale find v(wire_scale) at=1n

* settled stack voltages just before an LO edge, and headroom margins
let tq = t0 + 2*per - 50e-12
meas tran vdm1 find v(xdut.xt1.ns) at=$&tq
meas tran vsw find v(xdut.xt1.com) at=$&tq
meas tran vdsw find v(xdut.xt1.dp) at=$&tq
meas tran outmin min v(outp) from=$&t0 to=$&t1
let vdsat1 = @m.xdut.xt1.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat2 = @m.xdut.xt1.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat4 = @m.xdut.xt1.xm4p.msky130_fd_pr__nfet_01v8[vdsat]
meas tran vds1 find vdsat1 at=$&tq
meas tran vds2 find vdsat2 at=$&tq
meas tran vds4 find vdsat4 at=$&tq
let m1_margin = vdm1 - vds1 - 0.1
let sw_margin = vsw - vdm1 - vds2 - 0.05
let out_margin = outmin - vdsw - vds4 - 0.1
echo "vd_m1 = $&vdm1"
echo "vs_switch = $&vsw"
echo "m1_drain_margin_v = $&m1_margin"
echo "switch_source_margin_v = $&sw_margin"
echo "output_margin_v = $&out_margin"

* Commutation of every cell at every LO edge: the instant its M3P and M3N
* drain currents are equal, after the LO/LOB crossing at the cells. Skew is the
* worst edge's lead or lag against T2, which holds the same data as the
* binary cells (positive when late). The SP/SN crossing level stays a figure
* of its own; its instant is not read, because at ss_cold it lies on the flat
* top of both gate edges.
let di_t1 = @m.xdut.xt1.xm3p.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xt1.xm3n.msky130_fd_pr__nfet_01v8[id]
let di_t2 = @m.xdut.xt2.xm3p.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xt2.xm3n.msky130_fd_pr__nfet_01v8[id]
let di_t3 = @m.xdut.xt3.xm3p.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xt3.xm3n.msky130_fd_pr__nfet_01v8[id]
let di_t4 = @m.xdut.xt4.xm3p.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xt4.xm3n.msky130_fd_pr__nfet_01v8[id]
let di_t5 = @m.xdut.xt5.xm3p.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xt5.xm3n.msky130_fd_pr__nfet_01v8[id]
let di_t6 = @m.xdut.xt6.xm3p.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xt6.xm3n.msky130_fd_pr__nfet_01v8[id]
let di_t7 = @m.xdut.xt7.xm3p.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xt7.xm3n.msky130_fd_pr__nfet_01v8[id]
let di_t8 = @m.xdut.xt8.xm3p.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xt8.xm3n.msky130_fd_pr__nfet_01v8[id]
let di_t9 = @m.xdut.xt9.xm3p.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xt9.xm3n.msky130_fd_pr__nfet_01v8[id]
let di_t10 = @m.xdut.xt10.xm3p.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xt10.xm3n.msky130_fd_pr__nfet_01v8[id]
let di_t11 = @m.xdut.xt11.xm3p.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xt11.xm3n.msky130_fd_pr__nfet_01v8[id]
let di_t12 = @m.xdut.xt12.xm3p.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xt12.xm3n.msky130_fd_pr__nfet_01v8[id]
let di_t13 = @m.xdut.xt13.xm3p.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xt13.xm3n.msky130_fd_pr__nfet_01v8[id]
let di_t14 = @m.xdut.xt14.xm3p.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xt14.xm3n.msky130_fd_pr__nfet_01v8[id]
let di_t15 = @m.xdut.xt15.xm3p.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xt15.xm3n.msky130_fd_pr__nfet_01v8[id]
let di_b3 = @m.xdut.xb3.xm3p.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xb3.xm3n.msky130_fd_pr__nfet_01v8[id]
let di_b2 = @m.xdut.xb2.xm3p.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xb2.xm3n.msky130_fd_pr__nfet_01v8[id]
let di_b1 = @m.xdut.xb1.xm3p.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xb1.xm3n.msky130_fd_pr__nfet_01v8[id]
let di_b0 = @m.xdut.xb0.xm3p.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xb0.xm3n.msky130_fd_pr__nfet_01v8[id]
foreach c t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0
  let sum_$c = 0
end
let skew8 = 0
let skew4 = 0
let skew2 = 0
let skew1 = 0
let lvl16 = 0
let lvl8 = 0
let lvl4 = 0
let lvl2 = 0
let lvl1 = 0
let edges = 0
let k = 5
while k lt 19
  meas tran tlo when v(lo)=v(lob) cross=$&k
  let ts = tlo - 20e-12
  let edges = edges + 1
  foreach c t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0
    meas tran tc when di_$c=0 cross=1 td=$&ts
    let sum_$c = sum_$c + tc - tlo
    let last_$c = tc
  end
  if abs(last_b3 - last_t2) gt abs(skew8)
    let skew8 = last_b3 - last_t2
  end
  if abs(last_b2 - last_t2) gt abs(skew4)
    let skew4 = last_b2 - last_t2
  end
  if abs(last_b1 - last_t2) gt abs(skew2)
    let skew2 = last_b1 - last_t2
  end
  if abs(last_b0 - last_t2) gt abs(skew1)
    let skew1 = last_b0 - last_t2
  end
  meas tran v16 find v(xdut.xt2.sp) when v(xdut.xt2.sp)=v(xdut.xt2.sn) cross=1 td=$&ts
  meas tran v8 find v(xdut.xb3.sp) when v(xdut.xb3.sp)=v(xdut.xb3.sn) cross=1 td=$&ts
  meas tran v4 find v(xdut.xb2.sp) when v(xdut.xb2.sp)=v(xdut.xb2.sn) cross=1 td=$&ts
  meas tran v2 find v(xdut.xb1.sp) when v(xdut.xb1.sp)=v(xdut.xb1.sn) cross=1 td=$&ts
  meas tran vb1 find v(xdut.xb0.sp) when v(xdut.xb0.sp)=v(xdut.xb0.sn) cross=1 td=$&ts
  let lvl16 = lvl16 + v16
  let lvl8 = lvl8 + v8
  let lvl4 = lvl4 + v4
  let lvl2 = lvl2 + v2
  let lvl1 = lvl1 + vb1
  let k = k + 1
end
let s8 = skew8*1e12
let s4 = skew4*1e12
let s2 = skew2*1e12
let s1 = skew1*1e12
let m16 = sum_t2/edges*1e12
let m8 = sum_b3/edges*1e12
let m4 = sum_b2/edges*1e12
let m2 = sum_b1/edges*1e12
let m1 = sum_b0/edges*1e12
echo "switch_edges = $&edges"
echo "skew_w8_ps = $&s8"
echo "skew_w4_ps = $&s4"
echo "skew_w2_ps = $&s2"
echo "skew_w1_ps = $&s1"
echo "comm_w16_ps = $&m16"
echo "comm_w8_ps = $&m8"
echo "comm_w4_ps = $&m4"
echo "comm_w2_ps = $&m2"
echo "comm_w1_ps = $&m1"

* Carrier delay of every array cell that holds its data: the phase of its switch current's
* fundamental over t0..t1 against that of LO - LOB at the cells, in ps. Once
* both switches conduct for long at an edge, the equal-current instant marks
* only the first half of the commutation, while this delay weighs all of it,
* as the carrier does.
let omega = 2*pi/per
let angle_lo = omega*time
let lo_cos = (v(lo) - v(lob))*cos(angle_lo)
let lo_sin = (v(lo) - v(lob))*sin(angle_lo)
meas tran clo integ lo_cos from=$&t0 to=$&t1
meas tran slo integ lo_sin from=$&t0 to=$&t1
let phase_lo = ph(clo - j(slo))
foreach c t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0
  let cell_cos = di_$c*cos(angle_lo)
  let cell_sin = di_$c*sin(angle_lo)
  meas tran cc integ cell_cos from=$&t0 to=$&t1
  meas tran sc integ cell_sin from=$&t0 to=$&t1
  let dph = phase_lo - ph(cc - j(sc))
  let dph = dph - pi*floor(dph/pi + 0.5)
  let delay_$c = dph/omega*1e12
end
* unary spread pooled over the D = 1 and D = 0 groups, whose edges differ
let one = 0
let zero = 0
foreach c t2 t3 t4 t5 t6 t7 t8
  let one = one + delay_$c/7
end
foreach c t9 t10 t11 t12 t13 t14 t15
  let zero = zero + delay_$c/7
end
let unary = (one + zero)/2
let squares = 0
foreach c t2 t3 t4 t5 t6 t7 t8
  let squares = squares + (delay_$c - one)^2
end
foreach c t9 t10 t11 t12 t13 t14 t15
  let squares = squares + (delay_$c - zero)^2
end
let spread16 = sqrt(squares/12)
let d16 = delay_t2
let d8 = delay_b3
let d4 = delay_b2
let d2 = delay_b1
let d1 = delay_b0
echo "delay_w16_ps = $&unary"
echo "delay_t2_ps = $&d16"
echo "delay_w8_ps = $&d8"
echo "delay_w4_ps = $&d4"
echo "delay_w2_ps = $&d2"
echo "delay_w1_ps = $&d1"
echo "delay_spread_w16_ps = $&spread16"
let f16 = lvl16/edges/vsup
let f8 = lvl8/edges/vsup
let f4 = lvl4/edges/vsup
let f2 = lvl2/edges/vsup
let f1 = lvl1/edges/vsup
echo "cross_w16_frac = $&f16"
echo "cross_w8_frac = $&f8"
echo "cross_w4_frac = $&f4"
echo "cross_w2_frac = $&f2"
echo "cross_w1_frac = $&f1"

* common node dip below its mean
meas tran ca16 avg v(xdut.xt1.com) from=$&t0 to=$&t1
meas tran cm16 min v(xdut.xt1.com) from=$&t0 to=$&t1
meas tran ca8 avg v(xdut.xb3.com) from=$&t0 to=$&t1
meas tran cm8 min v(xdut.xb3.com) from=$&t0 to=$&t1
meas tran ca4 avg v(xdut.xb2.com) from=$&t0 to=$&t1
meas tran cm4 min v(xdut.xb2.com) from=$&t0 to=$&t1
meas tran ca2 avg v(xdut.xb1.com) from=$&t0 to=$&t1
meas tran cm2 min v(xdut.xb1.com) from=$&t0 to=$&t1
meas tran ca1 avg v(xdut.xb0.com) from=$&t0 to=$&t1
meas tran cm1 min v(xdut.xb0.com) from=$&t0 to=$&t1
let d16 = (ca16 - cm16)*1000
let d8 = (ca8 - cm8)*1000
let d4 = (ca4 - cm4)*1000
let d2 = (ca2 - cm2)*1000
let d1 = (ca1 - cm1)*1000
echo "dip_w16_mv = $&d16"
echo "dip_w8_mv = $&d8"
echo "dip_w4_mv = $&d4"
echo "dip_w2_mv = $&d2"
echo "dip_w1_mv = $&d1"
echo "com_min_w1_v = $&cm1"

* word capture: C's setup from the data edge to the WCK fall, then A's setup
* from QC to the LO fall, and B's hold from the LO rise that also starts the
* capture to QC
let tdat = 0.4e-9 + per/2 + 30e-12 + 3.8e-9 + 40e-12 + 4*tclk
meas tran twf when v(wck)=$&vsup/2 fall=1 td=$&tdat
meas tran tqc when v(xdut.xt1.qc)=$&vsup/2 cross=1 td=$&twf
let tprev = twf - per/2
meas tran tlr when v(lo)=v(lob) cross=1 td=$&tprev
meas tran tlf when v(lo)=v(lob) cross=1 td=$&tqc
let c_setup = (twf - tdat)*1e12
let a_setup = (tlf - tqc)*1e12
let b_hold = (tqc - tlr)*1e12
let c_take = (twf - tdat + 3.8e-9)*1e9
echo "c_setup_ps = $&c_setup"
echo "a_setup_ps = $&a_setup"
echo "b_hold_ps = $&b_hold"
echo "c_capture_after_clk_ns = $&c_take"

* VDDL power of the 19 cells, of the LO driver with WCK and of the ten held cells
meas tran ivddl avg i(vvddl) from=$&t0 to=$&t1
meas tran ivddl_lo avg i(vvddl_lo) from=$&t0 to=$&t1
meas tran ivddl_held avg i(vvddl_held) from=$&t0 to=$&t1
let pvddl = -ivddl*vsup*1000
let pvddl_lo = -ivddl_lo*vsup*1000
let pvddl_held = -ivddl_held*vsup*1000
echo "p_vddl_array_mw = $&pvddl"
echo "p_vddl_lo_driver_mw = $&pvddl_lo"
echo "p_vddl_held_mw = $&pvddl_held"

* carrier of the held-data cells, in units of one unit's square-wave carrier
* (4 * 18 uA / pi, in phase with LO); the even part (A1 + A0)/2 ignores D.
* Each held cell's carrier delay after its ideal LO edge goes with it.
let omega = 2*pi/per
let tref = 0.4e-9 + 30e-12
let unit = 4*18e-6/pi
let ang = omega*(time - tref)
let norm = 2/(t1 - t0)/unit
let id1 = i(v.xh16.vp1) - i(v.xh16.vn1)
let id0 = i(v.xh16.vp0) - i(v.xh16.vn0)
let p1 = id1*sin(ang)
let q1 = id1*cos(ang)
let p0 = id0*sin(ang)
let q0 = id0*cos(ang)
meas tran sp1 integ p1 from=$&t0 to=$&t1
meas tran sq1 integ q1 from=$&t0 to=$&t1
meas tran sp0 integ p0 from=$&t0 to=$&t1
meas tran sq0 integ q0 from=$&t0 to=$&t1
let e16 = sqrt((sp1 + sp0)^2 + (sq1 + sq0)^2)*norm/2/16
let o16 = sqrt((sp1 - sp0)^2 + (sq1 - sq0)^2)*norm/2/16
let held = ph(sp1 - j(sq1))
let held16_one = (held - pi*floor(held/pi + 0.5))/omega*1e12
let held = ph(sp0 - j(sq0))
let held16_zero = (held - pi*floor(held/pi + 0.5))/omega*1e12
let id1 = i(v.xh8.vp1) - i(v.xh8.vn1)
let id0 = i(v.xh8.vp0) - i(v.xh8.vn0)
let p1 = id1*sin(ang)
let q1 = id1*cos(ang)
let p0 = id0*sin(ang)
let q0 = id0*cos(ang)
meas tran sp1 integ p1 from=$&t0 to=$&t1
meas tran sq1 integ q1 from=$&t0 to=$&t1
meas tran sp0 integ p0 from=$&t0 to=$&t1
meas tran sq0 integ q0 from=$&t0 to=$&t1
let e8 = sqrt((sp1 + sp0)^2 + (sq1 + sq0)^2)*norm/2/8
let o8 = sqrt((sp1 - sp0)^2 + (sq1 - sq0)^2)*norm/2/8
let held = ph(sp1 - j(sq1))
let held8_one = (held - pi*floor(held/pi + 0.5))/omega*1e12
let held = ph(sp0 - j(sq0))
let held8_zero = (held - pi*floor(held/pi + 0.5))/omega*1e12
let id1 = i(v.xh4.vp1) - i(v.xh4.vn1)
let id0 = i(v.xh4.vp0) - i(v.xh4.vn0)
let p1 = id1*sin(ang)
let q1 = id1*cos(ang)
let p0 = id0*sin(ang)
let q0 = id0*cos(ang)
meas tran sp1 integ p1 from=$&t0 to=$&t1
meas tran sq1 integ q1 from=$&t0 to=$&t1
meas tran sp0 integ p0 from=$&t0 to=$&t1
meas tran sq0 integ q0 from=$&t0 to=$&t1
let e4 = sqrt((sp1 + sp0)^2 + (sq1 + sq0)^2)*norm/2/4
let o4 = sqrt((sp1 - sp0)^2 + (sq1 - sq0)^2)*norm/2/4
let held = ph(sp1 - j(sq1))
let held4_one = (held - pi*floor(held/pi + 0.5))/omega*1e12
let held = ph(sp0 - j(sq0))
let held4_zero = (held - pi*floor(held/pi + 0.5))/omega*1e12
let id1 = i(v.xh2.vp1) - i(v.xh2.vn1)
let id0 = i(v.xh2.vp0) - i(v.xh2.vn0)
let p1 = id1*sin(ang)
let q1 = id1*cos(ang)
let p0 = id0*sin(ang)
let q0 = id0*cos(ang)
meas tran sp1 integ p1 from=$&t0 to=$&t1
meas tran sq1 integ q1 from=$&t0 to=$&t1
meas tran sp0 integ p0 from=$&t0 to=$&t1
meas tran sq0 integ q0 from=$&t0 to=$&t1
let e2 = sqrt((sp1 + sp0)^2 + (sq1 + sq0)^2)*norm/2/2
let o2 = sqrt((sp1 - sp0)^2 + (sq1 - sq0)^2)*norm/2/2
let held = ph(sp1 - j(sq1))
let held2_one = (held - pi*floor(held/pi + 0.5))/omega*1e12
let held = ph(sp0 - j(sq0))
let held2_zero = (held - pi*floor(held/pi + 0.5))/omega*1e12
let id1 = i(v.xh1.vp1) - i(v.xh1.vn1)
let id0 = i(v.xh1.vp0) - i(v.xh1.vn0)
let p1 = id1*sin(ang)
let q1 = id1*cos(ang)
let p0 = id0*sin(ang)
let q0 = id0*cos(ang)
meas tran sp1 integ p1 from=$&t0 to=$&t1
meas tran sq1 integ q1 from=$&t0 to=$&t1
meas tran sp0 integ p0 from=$&t0 to=$&t1
meas tran sq0 integ q0 from=$&t0 to=$&t1
let e1 = sqrt((sp1 + sp0)^2 + (sq1 + sq0)^2)*norm/2
let o1 = sqrt((sp1 - sp0)^2 + (sq1 - sq0)^2)*norm/2
let held = ph(sp1 - j(sq1))
let held1_one = (held - pi*floor(held/pi + 0.5))/omega*1e12
let held = ph(sp0 - j(sq0))
let held1_zero = (held - pi*floor(held/pi + 0.5))/omega*1e12
echo "even_w16_per_unit = $&e16"
echo "even_w8_per_unit = $&e8"
echo "even_w4_per_unit = $&e4"
echo "even_w2_per_unit = $&e2"
echo "even_w1_per_unit = $&e1"
echo "odd_w16_per_unit = $&o16"
echo "odd_w8_per_unit = $&o8"
echo "odd_w4_per_unit = $&o4"
echo "odd_w2_per_unit = $&o2"
echo "odd_w1_per_unit = $&o1"
echo "held_w16_one_ps = $&held16_one"
echo "held_w16_zero_ps = $&held16_zero"
echo "held_w8_one_ps = $&held8_one"
echo "held_w8_zero_ps = $&held8_zero"
echo "held_w4_one_ps = $&held4_one"
echo "held_w4_zero_ps = $&held4_zero"
echo "held_w2_one_ps = $&held2_one"
echo "held_w2_zero_ps = $&held2_zero"
echo "held_w1_one_ps = $&held1_one"
echo "held_w1_zero_ps = $&held1_zero"
.endc
.end
