Nahanni-TX static INL with the LO held
* The chokes and balun give way to 100 ohm to VDD on each side. LO_IN is held
* high and pulsed low once per slot of four words, after the slot's code has
* reached the cells' D, which loads both retiming flops. The differential
* output current is sampled at the end of each slot.

.include benches/harness.spice
.include benches/start_code128.spice
.model codes d_source(input_file="$ROOT/tests/cases/inl_codes.txt")
.model logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/logic/nahanni_logic.vvp"])

.include benches/inl_drive.spice

.tran 20p {tstop_inl} 0 100p

.control
set num_threads=1
save i(vmeter_p) i(vmeter_n)
run
let i_out_p = i(vmeter_p)
let i_out_n = i(vmeter_n)
set wr_singlescale
set wr_vecnames
wrdata inl.txt i_out_p i_out_n
.endc
.end
