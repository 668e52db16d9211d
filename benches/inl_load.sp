Nahanni-TX word load with the LO held
* LO_IN is held high and runs four-period bursts, each of which loads one
* code through the logic, the capture flops and flop A. The state of every
* flop A is read at the end of each hold and compared with its code.

.include benches/harness.spice
.include benches/start_code128.spice
.model codes d_source(input_file="$ROOT/tests/cases/inl_load_codes.txt")
.model logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/logic/nahanni_logic.vvp"])

.include benches/inl_load_lo.spice

vmeter_p vdd_src load_p 0
rload_p load_p OUTP 100
vmeter_n vdd_src load_n 0
rload_n load_n OUTN 100

.tran 5p {tstop_inl_load} 0 10p

.control
set num_threads=1
save i(vmeter_p) i(vmeter_n) v(xdut.xarr.xt1.xfa.s) v(xdut.xarr.xt2.xfa.s) v(xdut.xarr.xt3.xfa.s) v(xdut.xarr.xt4.xfa.s) v(xdut.xarr.xt5.xfa.s) v(xdut.xarr.xt6.xfa.s) v(xdut.xarr.xt7.xfa.s) v(xdut.xarr.xt8.xfa.s) v(xdut.xarr.xt9.xfa.s) v(xdut.xarr.xt10.xfa.s) v(xdut.xarr.xt11.xfa.s) v(xdut.xarr.xt12.xfa.s) v(xdut.xarr.xt13.xfa.s) v(xdut.xarr.xt14.xfa.s) v(xdut.xarr.xt15.xfa.s) v(xdut.xarr.xb0.xfa.s) v(xdut.xarr.xb1.xfa.s) v(xdut.xarr.xb2.xfa.s) v(xdut.xarr.xb3.xfa.s)
run
let i_out_p = i(vmeter_p)
let i_out_n = i(vmeter_n)
let a_t1 = v(xdut.xarr.xt1.xfa.s)
let a_t2 = v(xdut.xarr.xt2.xfa.s)
let a_t3 = v(xdut.xarr.xt3.xfa.s)
let a_t4 = v(xdut.xarr.xt4.xfa.s)
let a_t5 = v(xdut.xarr.xt5.xfa.s)
let a_t6 = v(xdut.xarr.xt6.xfa.s)
let a_t7 = v(xdut.xarr.xt7.xfa.s)
let a_t8 = v(xdut.xarr.xt8.xfa.s)
let a_t9 = v(xdut.xarr.xt9.xfa.s)
let a_t10 = v(xdut.xarr.xt10.xfa.s)
let a_t11 = v(xdut.xarr.xt11.xfa.s)
let a_t12 = v(xdut.xarr.xt12.xfa.s)
let a_t13 = v(xdut.xarr.xt13.xfa.s)
let a_t14 = v(xdut.xarr.xt14.xfa.s)
let a_t15 = v(xdut.xarr.xt15.xfa.s)
let a_b0 = v(xdut.xarr.xb0.xfa.s)
let a_b1 = v(xdut.xarr.xb1.xfa.s)
let a_b2 = v(xdut.xarr.xb2.xfa.s)
let a_b3 = v(xdut.xarr.xb3.xfa.s)
set wr_singlescale
set wr_vecnames
wrdata inl_load.txt i_out_p i_out_n a_t1 a_t2 a_t3 a_t4 a_t5 a_t6 a_t7 a_t8 a_t9 a_t10 a_t11 a_t12 a_t13 a_t14 a_t15 a_b0 a_b1 a_b2 a_b3
.endc
.end
