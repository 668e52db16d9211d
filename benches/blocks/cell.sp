* Nahanni-TX cell testbench: one weight-16 and one weight-1 cell

.param per=2.4814n half={per/2} tdelay=0.4n
.param tdata={tdelay + 2*per + 60p + half/2 - 40p}

* supplies
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}

* LO and LOB through 50 ohm, 60 ps edges
vlo lo_src 0 pulse(0 {vddl} {tdelay} 60p 60p {half - 60p} {per})
vlob lob_src 0 pulse({vddl} 0 {tdelay} 60p 60p {half - 60p} {per})
rlo lo_src lo 50
rlob lob_src lob 50
vmlo lo lo_cells 0
vmlob lob lob_cells 0

* data toggles every two LO periods, in the middle of an LO-high half
vd d_src 0 pulse(0 {vddl} {tdata} 80p 80p {2*per - 80p} {4*per})
rd d_src d 50
vmd d d16 0

* bias replicas: 4-unit high-swing master for VB, M2 replica on a 0.4 V source for VCAS
ivb vdd vb 72u
xmb2 vb vcas nb 0 sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 nrd=0.024 nrs=0.024
xmb1 nb vb 0 0 sky130_fd_pr__nfet_01v8 L=2 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 nrd=0.024 nrs=0.024
ivc vdd vcas 72u
xmc2 vcas vcas nc 0 sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 nrd=0.024 nrs=0.024
vnc nc 0 0.4
cvb vb 0 10p
cvc vcas 0 10p

* T1 (weight 16) and B0 (weight 1) take the data; the other cells hold a
* balanced pattern. Outputs to VDD through 100 ohm.
xdut vdd 0 vddl 0 d16 vddl vddl vddl vddl vddl vddl vddl 0 0 0 0 0 0 0
+ d vddl 0 vddl lo_cells lob_cells vb vcas outp outn dac_array
rp vdd outp 100
rn vdd outn 100

* held-data cells: a weight-16 and a weight-1 cell with D = 1 and D = 0, on
* their own LO source, outputs held at a quiet level through ammeters
vlo2 lo2_src 0 pulse(0 {vddl} {tdelay} 60p 60p {half - 60p} {per})
vlob2 lob2_src 0 pulse({vddl} 0 {tdelay} 60p 60p {half - 60p} {per})
rlo2 lo2_src lo2 50
rlob2 lob2_src lob2 50
vhold hold 0 {vdd - 0.2}
xh16a vdd 0 vddl 0 vddl lo2 lob2 vb vcas op16a on16a dac_cell wt=16
xh16b vdd 0 vddl 0 0 lo2 lob2 vb vcas op16b on16b dac_cell wt=16
xh1a vdd 0 vddl 0 vddl lo2 lob2 vb vcas op1a on1a dac_cell wt=1
xh1b vdd 0 vddl 0 0 lo2 lob2 vb vcas op1b on1b dac_cell wt=1
vp16a hold op16a 0
vn16a hold on16a 0
vp16b hold op16b 0
vn16b hold on16b 0
vp1a hold op1a 0
vn1a hold on1a 0
vp1b hold op1b 0
vn1b hold on1b 0

.nodeset v(xdut.xt1.xfa.m)=0 v(xdut.xt1.xfb.m)=0 v(xdut.xb0.xfa.m)=0 v(xdut.xb0.xfb.m)=0

.control
set num_threads=1
save v(lo) v(lob) v(d) v(outp) v(outn) v(vb) v(vcas) v(vdd)
+ v(xdut.xt1.sp) v(xdut.xt1.sn) v(xdut.xb0.sp) v(xdut.xb0.sn)
+ v(xdut.xt1.com) v(xdut.xt1.ns) v(xdut.xt1.dp)
+ i(vvddl) i(vmlo) i(vmlob) i(vmd)
+ i(vp16a) i(vn16a) i(vp16b) i(vn16b) i(vp1a) i(vn1a) i(vp1b) i(vn1b)
+ @m.xdut.xt1.xm4p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xt1.xm4n.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xb0.xm4p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xb0.xm4n.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xb1.xm4p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xb1.xm4n.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xb2.xm4p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xb2.xm4n.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xb3.xm4p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xb3.xm4n.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xt1.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xt1.xm2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xt1.xm4p.msky130_fd_pr__nfet_01v8[vdsat]
tran 5p 25n

let per = 2.4814e-9
let t0 = 0.4e-9 + 4*per
let t1 = t0 + 8*per
meas tran vsup avg v(vdd) from=0 to=1n
let ip16 = @m.xdut.xt1.xm4p.msky130_fd_pr__nfet_01v8[id]
let in16 = @m.xdut.xt1.xm4n.msky130_fd_pr__nfet_01v8[id]
let ip1 = @m.xdut.xb0.xm4p.msky130_fd_pr__nfet_01v8[id]
let in1 = @m.xdut.xb0.xm4n.msky130_fd_pr__nfet_01v8[id]
let idiff16 = ip16 - in16
let isum16 = ip16 + in16
let isum1 = ip1 + in1

* unit current
meas tran isum16_avg avg isum16 from=$&t0 to=$&t1
meas tran isum1_avg avg isum1 from=$&t0 to=$&t1
let iu = isum16_avg/16*1e6
let iu1 = isum1_avg*1e6
echo "i_unit_ua = $&iu"
echo "i_unit_b0_ua = $&iu1"
let ib1 = @m.xdut.xb1.xm4p.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xb1.xm4n.msky130_fd_pr__nfet_01v8[id]
meas tran ib1_avg avg ib1 from=$&t0 to=$&t1
let iub1 = ib1_avg/2*1e6
echo "i_unit_b1_ua = $&iub1"
let ib2 = @m.xdut.xb2.xm4p.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xb2.xm4n.msky130_fd_pr__nfet_01v8[id]
meas tran ib2_avg avg ib2 from=$&t0 to=$&t1
let iub2 = ib2_avg/4*1e6
echo "i_unit_b2_ua = $&iub2"
let ib3 = @m.xdut.xb3.xm4p.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xb3.xm4n.msky130_fd_pr__nfet_01v8[id]
meas tran ib3_avg avg ib3 from=$&t0 to=$&t1
let iub3 = ib3_avg/8*1e6
echo "i_unit_b3_ua = $&iub3"

* switch drive
meas tran spx find v(xdut.xt1.sp) when v(xdut.xt1.sp)=v(xdut.xt1.sn) cross=9
meas tran spx2 find v(xdut.xt1.sp) when v(xdut.xt1.sp)=v(xdut.xt1.sn) cross=10
let spxm = (spx + spx2)/2
let spxr = spxm/vsup
echo "sp_cross_v = $&spxm"
echo "sp_cross_frac = $&spxr"

* common node
meas tran com_avg avg v(xdut.xt1.com) from=$&t0 to=$&t1
meas tran com_min min v(xdut.xt1.com) from=$&t0 to=$&t1
let dip = (com_avg - com_min)*1000
echo "common_dip_mv = $&dip"

* settled stack voltages just before an LO edge
let tq = t0 + 2*per - 50e-12
meas tran vdm1 find v(xdut.xt1.ns) at=$&tq
meas tran vsw find v(xdut.xt1.com) at=$&tq
meas tran vdsw find v(xdut.xt1.dp) at=$&tq
meas tran vbx find v(vb) at=$&tq
meas tran vcx find v(vcas) at=$&tq
meas tran outmin min v(outp) from=$&t0 to=$&t1
echo "vd_m1 = $&vdm1"
echo "vs_switch = $&vsw"
echo "vd_switch = $&vdsw"
echo "out_min_v = $&outmin"
echo "vb_v = $&vbx"
echo "vcas_v = $&vcx"

* headroom margins at the same instant, each against its rule
let vdsat1 = @m.xdut.xt1.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat2 = @m.xdut.xt1.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat4 = @m.xdut.xt1.xm4p.msky130_fd_pr__nfet_01v8[vdsat]
meas tran vds1 find vdsat1 at=$&tq
meas tran vds2 find vdsat2 at=$&tq
meas tran vds4 find vdsat4 at=$&tq
let m1_margin = vdm1 - vds1 - 0.1
let sw_margin = vsw - vdm1 - vds2 - 0.05
let out_margin = outmin - vdsw - vds4 - 0.1
echo "vdsat2_v = $&vds2"
echo "m1_drain_margin_v = $&m1_margin"
echo "switch_source_margin_v = $&sw_margin"
echo "output_margin_v = $&out_margin"

* timing: every LO edge in the window that moves SP; the skew keeps its sign
* (positive when the weight-1 cell is late)
let skew_max = 0
let c2s_max = 0
let c2s_min = 1
let k = 9
while k lt 19
  meas tran tlo when v(lo)=v(lob) cross=$&k
  let tsearch = tlo - 20e-12
  meas tran t16 when v(xdut.xt1.sp)=v(xdut.xt1.sn) cross=1 td=$&tsearch
  meas tran t1 when v(xdut.xb0.sp)=v(xdut.xb0.sn) cross=1 td=$&tsearch
  let c2s = t16 - tlo
  if c2s lt per/2
    let sk = t1 - t16
    if abs(sk) gt abs(skew_max)
      let skew_max = sk
    end
    if c2s gt c2s_max
      let c2s_max = c2s
    end
    if c2s lt c2s_min
      let c2s_min = c2s
    end
  end
  let k = k + 1
end
let skps = skew_max*1e12
let c2sps = c2s_max*1e12
let c2sspread = (c2s_max - c2s_min)*1e12
echo "skew_bin_unary_ps = $&skps"
echo "clk_to_sp_ps = $&c2sps"
echo "clk_to_sp_spread_ps = $&c2sspread"

* VDDL power of the 19 cells' flops, multiplexers and drivers
meas tran ivddl avg i(vvddl) from=$&t0 to=$&t1
let parray = -ivddl*vsup*1000
let pcell = parray/19
echo "p_vddl_array_mw = $&parray"
echo "p_vddl_mw_per_cell = $&pcell"

* LO, LOB and D charge over one edge, as an equivalent capacitance
let tlo_r = 0.4e-9 + 5*per
let tlo_e = tlo_r + 0.6e-9
meas tran qlo integ i(vmlo) from=$&tlo_r to=$&tlo_e
meas tran qlob integ i(vmlob) from=$&tlo_r to=$&tlo_e
let clo = abs(qlo)/vsup*1e15
let clob = abs(qlob)/vsup*1e15
echo "c_lo_array_ff = $&clo"
echo "c_lob_array_ff = $&clob"
let tdr = 0.4e-9 + 6*per + 60e-12 + per/4 - 40e-12
let tdr0 = tdr - 0.1e-9
let tdr1 = tdr + 0.5e-9
meas tran qd integ i(vmd) from=$&tdr0 to=$&tdr1
let cd = abs(qd)/vsup*1e15
echo "c_d_cell_ff = $&cd"

* carrier: T1 differential current in the middle of every half period
let errors = 0
let amp = 0
let h = 0
let drise = 0
let dfall = 0
while h < 16
  let tedge = 0.4e-9 + 30e-12 + h*per/2
  let tmid = tedge + per/4
  meas tran dcap find v(d) at=$&tedge
  meas tran idm find idiff16 at=$&tmid
  if h % 2 eq 0
    let drise = dcap
    let spexp = dfall gt vsup/2
  else
    let dfall = dcap
    let spexp = drise lt vsup/2
  end
  if h > 1
    let sgn = idm gt 0
    if sgn ne spexp
      let errors = errors + 1
    end
    let amp = amp + abs(idm)
  end
  let h = h + 1
end
let amp = amp/14*1e6
echo "carrier_errors = $&errors"
echo "carrier_half_ua = $&amp"

* carrier of the held-data cells over the window, in units of one unit's
* square-wave carrier (4 * 18 uA / pi, in phase with LO)
let omega = 2*pi/per
let tref = 0.4e-9 + 30e-12
let unit = 4*18e-6/pi
let ang = omega*(time - tref)
let id16a = i(vp16a) - i(vn16a)
let id16b = i(vp16b) - i(vn16b)
let id1a = i(vp1a) - i(vn1a)
let id1b = i(vp1b) - i(vn1b)
let x16a = id16a*sin(ang)
let y16a = id16a*cos(ang)
let x16b = id16b*sin(ang)
let y16b = id16b*cos(ang)
let x1a = id1a*sin(ang)
let y1a = id1a*cos(ang)
let x1b = id1b*sin(ang)
let y1b = id1b*cos(ang)
meas tran sx16a integ x16a from=$&t0 to=$&t1
meas tran sy16a integ y16a from=$&t0 to=$&t1
meas tran sx16b integ x16b from=$&t0 to=$&t1
meas tran sy16b integ y16b from=$&t0 to=$&t1
meas tran sx1a integ x1a from=$&t0 to=$&t1
meas tran sy1a integ y1a from=$&t0 to=$&t1
meas tran sx1b integ x1b from=$&t0 to=$&t1
meas tran sy1b integ y1b from=$&t0 to=$&t1
let norm = 2/(t1 - t0)/unit
let a16re = sx16a*norm
let a16im = sy16a*norm
let b16re = sx16b*norm
let b16im = sy16b*norm
let a1re = sx1a*norm
let a1im = sy1a*norm
let b1re = sx1b*norm
let b1im = sy1b*norm
echo "carrier_d1_w16_units = $&a16re $&a16im"
echo "carrier_d0_w16_units = $&b16re $&b16im"
echo "carrier_d1_w1_units = $&a1re $&a1im"
echo "carrier_d0_w1_units = $&b1re $&b1im"

* even part (A1 + A0)/2 is carrier that ignores D; odd part (A1 - A0)/2
* should be the weight times a common gain, and its fit leaves the charge
* each cell carries whatever its weight
let e16 = sqrt((a16re + b16re)^2 + (a16im + b16im)^2)/2
let e1 = sqrt((a1re + b1re)^2 + (a1im + b1im)^2)/2
echo "e16_units = $&e16"
echo "e1_units = $&e1"
let o16re = (a16re - b16re)/2
let o16im = (a16im - b16im)/2
let o1re = (a1re - b1re)/2
let o1im = (a1im - b1im)/2
let gre = (o16re - o1re)/15
let gim = (o16im - o1im)/15
let fre = (16*o1re - o16re)/15
let fim = (16*o1im - o16im)/15
let fmag = sqrt(fre^2 + fim^2)
echo "odd_w16_units = $&o16re $&o16im"
echo "odd_w1_units = $&o1re $&o1im"
echo "unit_gain = $&gre $&gim"
echo "fixed_charge_units = $&fmag"
echo "fixed_charge_re_im_units = $&fre $&fim"
.endc
.end
