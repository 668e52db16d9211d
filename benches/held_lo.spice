* Nahanni-TX with the LO held, for the operating-point benches; the deck defines vlo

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

* LO_IN through its 50 ohm source, held high by the deck's vlo, and CLK held low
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
