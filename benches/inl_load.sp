Nahanni-TX word load with the LO held
* LO_IN is held high and runs four-period bursts, each of which loads one
* code through the logic, the capture flops and flop A. The output current
* at the end of each hold is compared with its code.

.include benches/harness.spice
.include benches/start_code128.spice
.model codes d_source(input_file="$ROOT/tests/cases/inl_load_codes.txt")
.model logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/logic/nahanni_logic.vvp"])

.include benches/inl_load_lo.spice

vmeter_p vdd_src load_p 0
rload_p load_p OUTP 100
vmeter_n vdd_src load_n 0
rload_n load_n OUTN 100

.tran 5p {tstop_inl_load} 0 20p

.control
set num_threads=1
save i(vmeter_p) i(vmeter_n)
run
let i_out_p = i(vmeter_p)
let i_out_n = i(vmeter_n)
set wr_singlescale
set wr_vecnames
wrdata inl_load.txt i_out_p i_out_n
rusage all
.endc
.end
