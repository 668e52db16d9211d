* Nahanni-TX bench harness: supplies, reference, clock, logic and the die
* A deck that includes this defines the LO_IN source, the output load, and the
* models 'codes' (d_source) and 'logic' (d_cosim), whose file paths need $ROOT.

.include benches/clock_plan.spice
.include spice/nahanni_tx.spice
.include spice/board.spice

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

* logic clock, 50 ohm source into the clock pin
vclk clk_src 0 pulse(0 {vddl} {clk_delay} {t_edge} {t_edge} {t_clk/2 - t_edge} {t_clk})
rclk clk_src CLK 50
cclk CLK 0 5f
aclk [CLK] [clk_d] clk_bridge
.model clk_bridge adc_bridge(in_low={vddl/2} in_high={vddl/2} rise_delay={bridge_delay} fall_delay={bridge_delay})

* logic: codes in, thermometer and binary bits out
acodes [rst_n c7 c6 c5 c4 c3 c2 c1 c0] codes
alogic [clk_d rst_n c7 c6 c5 c4 c3 c2 c1 c0]
+ [d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 e3 e2 e1 e0] logic
adata [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 e0 e1 e2 e3]
+ [T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 B0 B1 B2 B3] data_bridge
.model data_bridge dac_bridge(out_low=0 out_high={vddl} out_undef={vddl/2}
+ t_rise={data_edge} t_fall={data_edge})

* the die
xdut VDD VSS VDDL VSSL IREF LO_IN CLK
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 B0 B1 B2 B3 OUTP OUTN nahanni_tx
