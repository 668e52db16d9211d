* lo_driver block testbench: 403 MHz LO_IN, 0.4 pF on LO and LOB, CLK on the LO_IN falling edge

.param period=2.4814n edge=60p

* supplies through bond wire and package
vvddl vddl_supply 0 {vddl}
lvddl vddl_supply vddl_wire 1n
rvddl vddl_wire vddl_pin 0.1
vvssl vssl_supply 0 0
lvssl vssl_supply vssl_wire 1n
rvssl vssl_wire vssl_pin 0.1

* Top-level VDDL decoupling, placed here at the block pins. The 0.5 ohm in series
* damps its resonance with the bond wires, which sits near 500 MHz.
cdecouple vddl_pin decouple_mid 100p
rdecouple decouple_mid vssl_pin 0.5

* LO_IN from a 50 ohm source, starting low
vlo lo_source 0 pulse(0 {vddl} 0 {edge} {edge} {period/2-edge} {period})
rlo lo_source lo_in 50

* CLK from a 50 ohm source, rising on an LO_IN falling edge
vclk clk_source 0 pulse(0 {vddl} {period/2} {edge} {edge} {period-edge} {2*period})
rclk clk_source clk 50

xdut vddl_pin vssl_pin lo_in clk lo lob wck lo_driver
.ic v(xdut.xfw.m)=0 v(xdut.xfw.s)={vddl}

* cell array, multiplexer gates and wire
cload_lo lo vssl_pin 0.4p
cload_lob lob vssl_pin 0.4p
cload_wck wck vssl_pin 0.2p

.save v(vddl_supply) v(lo) v(lob) v(lo_in) v(clk) v(wck) v(vddl_pin) v(vssl_pin) i(vvddl) i(vlo)

.control
set num_threads=1
tran 0.5p 24.814n 0 1p

* four whole periods after six to settle
let t0 = 6*2.4814e-9
let t1 = 10*2.4814e-9
let t_in_start = t0-0.2e-9
let vl = v(vddl_supply)[0]
let vddl_local = v(vddl_pin)-v(vssl_pin)
let lvl10 = 0.1*vl
let lvl50 = 0.5*vl
let lvl90 = 0.9*vl

* edges, 10 to 90 percent
meas tran t_lo_rise trig v(lo) val=$&lvl10 td=$&t0 rise=1 targ v(lo) val=$&lvl90 td=$&t0 rise=1
meas tran t_lo_fall trig v(lo) val=$&lvl90 td=$&t0 fall=1 targ v(lo) val=$&lvl10 td=$&t0 fall=1
meas tran t_lob_rise trig v(lob) val=$&lvl10 td=$&t0 rise=1 targ v(lob) val=$&lvl90 td=$&t0 rise=1
meas tran t_lob_fall trig v(lob) val=$&lvl90 td=$&t0 fall=1 targ v(lob) val=$&lvl10 td=$&t0 fall=1

* crossings at half supply
meas tran t_in_up when v(lo_in)=$&lvl50 td=$&t0 rise=1
meas tran t_in_down when v(lo_in)=$&lvl50 td=$&t0 fall=1
meas tran t_lo_up when v(lo)=$&lvl50 td=$&t_in_up rise=1
meas tran t_lo_down when v(lo)=$&lvl50 td=$&t_in_down fall=1
meas tran t_lob_down when v(lob)=$&lvl50 td=$&t_in_up fall=1
meas tran t_lob_up when v(lob)=$&lvl50 td=$&t_in_down rise=1

* word clock: its fall after the LO_IN rising edge that samples CLK low, and its edges
meas tran t_clk_down when v(clk)=$&lvl50 td=$&t0 fall=1
meas tran t_in_wck when v(lo_in)=$&lvl50 td=$&t_clk_down rise=1
meas tran t_wck_down when v(wck)=$&lvl50 td=$&t_in_wck fall=1
meas tran t_wck_fall trig v(wck) val=$&lvl90 td=$&t_in_wck fall=1 targ v(wck) val=$&lvl10 td=$&t_in_wck fall=1
meas tran t_wck_rise trig v(wck) val=$&lvl10 td=$&t0 rise=1 targ v(wck) val=$&lvl90 td=$&t0 rise=1
let wck_delay_ps = (t_wck_down-t_in_wck)*1e12
let wck_fall_ps = t_wck_fall*1e12
let wck_rise_ps = t_wck_rise*1e12
echo "wck_delay_ps = $&wck_delay_ps"
echo "wck_fall_ps = $&wck_fall_ps"
echo "wck_rise_ps = $&wck_rise_ps"

* supply power, LO_IN charge on its rising edge, local supply ripple
meas tran i_vddl avg i(vvddl) from=$&t0 to=$&t1
meas tran q_in integ i(vlo) from=$&t_in_start to=$&t_in_down
meas tran vddl_min min vddl_local from=$&t0 to=$&t1
meas tran vddl_max max vddl_local from=$&t0 to=$&t1

let lo_rise_ps = t_lo_rise*1e12
let lo_fall_ps = t_lo_fall*1e12
let lob_rise_ps = t_lob_rise*1e12
let lob_fall_ps = t_lob_fall*1e12
let skew_ps = 1e12*max(abs(t_lo_up-t_lob_down), abs(t_lo_down-t_lob_up))
let skew_lo_up_ps = (t_lo_up-t_lob_down)*1e12
let skew_lo_down_ps = (t_lo_down-t_lob_up)*1e12
let delay_ps = (t_lo_up-t_in_up)*1e12
let delay_fall_ps = (t_lo_down-t_in_down)*1e12
let lo_high_ps = (t_lo_down-t_lo_up)*1e12
let p_vddl_mw = -i_vddl*vl*1e3
let cin_lo_in_ff = -q_in/vl*1e15
let vddl_ripple_mv = (vddl_max-vddl_min)*1e3

echo "lo_rise_ps = $&lo_rise_ps"
echo "lo_fall_ps = $&lo_fall_ps"
echo "lob_rise_ps = $&lob_rise_ps"
echo "lob_fall_ps = $&lob_fall_ps"
echo "skew_ps = $&skew_ps"
echo "skew_lo_up_ps = $&skew_lo_up_ps"
echo "skew_lo_down_ps = $&skew_lo_down_ps"
echo "delay_ps = $&delay_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "lo_high_ps = $&lo_high_ps"
echo "p_vddl_mw = $&p_vddl_mw"
echo "cin_lo_in_ff = $&cin_lo_in_ff"
echo "vddl_ripple_mv = $&vddl_ripple_mv"
.endc
.end
