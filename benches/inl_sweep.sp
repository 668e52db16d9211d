Nahanni-TX static INL over all 256 codes
* The inl bench's drive with one slot for every code, for the recorded sweep
* that checks its superposition.

.include benches/harness.spice
.include benches/start_code128.spice
.model codes d_source(input_file="$ROOT/tests/cases/inl_sweep_codes.txt")
.model logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/logic/nahanni_logic.vvp"])

.include benches/inl_drive.spice

.tran 20p {tstop_inl_sweep} 0 100p

.control
set num_threads=1
save i(vmeter_p) i(vmeter_n)
run
let i_out_p = i(vmeter_p)
let i_out_n = i(vmeter_n)
set wr_singlescale
set wr_vecnames
wrdata inl_sweep.txt i_out_p i_out_n
.endc
.end
