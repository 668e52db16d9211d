bias blocks with an array replica
* The switch sources sit at vdd - 1.02 V (0.60 V at ss_cold) and step up by 0.2 V at 1 ns.

.param vsrc='vdd-1.02'

* supply and reference; the reference returns to ground, so bias_mw counts only the blocks
VDD vdd 0 {vdd}
IREF 0 iref 72u
RREF 0 iref 1meg
CREF 0 iref 1p

* bias blocks
XMIRROR vdd 0 iref vcas vb ibc bias_mirror
XCASCODE vdd 0 ibc vcas cascode_bias

* array replica, 255 units
XMR1 vd1 vb 0 0 sky130_fd_pr__nfet_01v8 L=2 W=765 nf=255
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XMR2 vsw vcas vd1 0 sky130_fd_pr__nfet_01v8 L=0.5 W=765 nf=255
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
VSW vsw 0 pwl(0 {vsrc} 1n {vsrc} 1.05n {vsrc+0.2})

.save v(vdd) v(vsw) v(vb) v(vcas) v(vd1) i(vsw) i(vdd)
.save @m.xmr1.msky130_fd_pr__nfet_01v8[vdsat] @m.xmr2.msky130_fd_pr__nfet_01v8[vdsat]

.control
set num_threads=1

* operating point
op
let vdsat1 = @m.xmr1.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat2 = @m.xmr2.msky130_fd_pr__nfet_01v8[vdsat]
let vb = v(vb)
let vcas = v(vcas)
let vd_m1 = v(vd1)
let m1_margin_v = vd_m1 - vdsat1 - 0.1
let m2_margin_v = v(vsw) - vd_m1 - vdsat2 - 0.05
let i_unit_ua = -i(vsw) / 255 * 1e6
let bias_mw = -i(vdd) * v(vdd) * 1e3
echo "vb = $&vb"
echo "vcas = $&vcas"
echo "vd_m1 = $&vd_m1"
echo "vdsat1 = $&vdsat1"
echo "m1_margin_v = $&m1_margin_v"
echo "vdsat2 = $&vdsat2"
echo "m2_margin_v = $&m2_margin_v"
echo "i_unit_ua = $&i_unit_ua"
echo "bias_mw = $&bias_mw"

* kick from a 0.2 V step at the switch sources
set vb_op = $&vb
set vcas_op = $&vcas
tran 5p 11n
let vb_kick_mv = 1e3 * vecmax(abs(v(vb) - $vb_op))
let vcas_kick_mv = 1e3 * vecmax(abs(v(vcas) - $vcas_op))
echo "vb_kick_mv = $&vb_kick_mv"
echo "vcas_kick_mv = $&vcas_kick_mv"
.endc
.end
