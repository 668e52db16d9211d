Nahanni-TX word timing of the retiming flops
* Code 128 (reset), then codes 255, 0, 0, 255, 255, 0, one word each. Flops A
* and B of every cell are read against the LO at the array's port.

.include benches/harness.spice
.include benches/start_code128.spice
.model codes d_source(input_file="$ROOT/tests/cases/retime_codes.txt")
.model logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/logic/nahanni_logic.vvp"])

vlo lo_src 0 pulse(0 {vddl} {lo_delay} {t_edge} {t_edge} {t_lo/2 - t_edge} {t_lo})
rlo lo_src LO_IN 50
xbrd OUTP OUTN vdd_src RF nahanni_board

.tran 5p {tstop_retime} 0 20p

.control
set num_threads=1
save v(xdut.lo) v(vddl_src) v(vssl_src)
save v(xdut.xarr.xt1_qc) v(xdut.xarr.xt1_qa) v(xdut.xarr.xt1_qb) v(xdut.xarr.xt2_qc)
+ v(xdut.xarr.xt2_qa) v(xdut.xarr.xt2_qb) v(xdut.xarr.xt3_qc) v(xdut.xarr.xt3_qa)
+ v(xdut.xarr.xt3_qb) v(xdut.xarr.xt4_qc) v(xdut.xarr.xt4_qa) v(xdut.xarr.xt4_qb)
+ v(xdut.xarr.xt5_qc) v(xdut.xarr.xt5_qa) v(xdut.xarr.xt5_qb) v(xdut.xarr.xt6_qc)
+ v(xdut.xarr.xt6_qa) v(xdut.xarr.xt6_qb) v(xdut.xarr.xt7_qc) v(xdut.xarr.xt7_qa)
+ v(xdut.xarr.xt7_qb) v(xdut.xarr.xt8_qc) v(xdut.xarr.xt8_qa) v(xdut.xarr.xt8_qb)
+ v(xdut.xarr.xt9_qc) v(xdut.xarr.xt9_qa) v(xdut.xarr.xt9_qb) v(xdut.xarr.xt10_qc)
+ v(xdut.xarr.xt10_qa) v(xdut.xarr.xt10_qb) v(xdut.xarr.xt11_qc) v(xdut.xarr.xt11_qa)
+ v(xdut.xarr.xt11_qb) v(xdut.xarr.xt12_qc) v(xdut.xarr.xt12_qa) v(xdut.xarr.xt12_qb)
+ v(xdut.xarr.xt13_qc) v(xdut.xarr.xt13_qa) v(xdut.xarr.xt13_qb) v(xdut.xarr.xt14_qc)
+ v(xdut.xarr.xt14_qa) v(xdut.xarr.xt14_qb) v(xdut.xarr.xt15_qc) v(xdut.xarr.xt15_qa)
+ v(xdut.xarr.xt15_qb) v(xdut.xarr.xb0_qc) v(xdut.xarr.xb0_qa) v(xdut.xarr.xb0_qb)
+ v(xdut.xarr.xb1_qc) v(xdut.xarr.xb1_qa) v(xdut.xarr.xb1_qb) v(xdut.xarr.xb2_qc)
+ v(xdut.xarr.xb2_qa) v(xdut.xarr.xb2_qb) v(xdut.xarr.xb3_qc) v(xdut.xarr.xb3_qa)
+ v(xdut.xarr.xb3_qb)
run
let lo = v(xdut.lo)
let t1_qc = v(xdut.xarr.xt1_qc)
let t1_qa = v(xdut.xarr.xt1_qa)
let t1_qb = v(xdut.xarr.xt1_qb)
let t2_qc = v(xdut.xarr.xt2_qc)
let t2_qa = v(xdut.xarr.xt2_qa)
let t2_qb = v(xdut.xarr.xt2_qb)
let t3_qc = v(xdut.xarr.xt3_qc)
let t3_qa = v(xdut.xarr.xt3_qa)
let t3_qb = v(xdut.xarr.xt3_qb)
let t4_qc = v(xdut.xarr.xt4_qc)
let t4_qa = v(xdut.xarr.xt4_qa)
let t4_qb = v(xdut.xarr.xt4_qb)
let t5_qc = v(xdut.xarr.xt5_qc)
let t5_qa = v(xdut.xarr.xt5_qa)
let t5_qb = v(xdut.xarr.xt5_qb)
let t6_qc = v(xdut.xarr.xt6_qc)
let t6_qa = v(xdut.xarr.xt6_qa)
let t6_qb = v(xdut.xarr.xt6_qb)
let t7_qc = v(xdut.xarr.xt7_qc)
let t7_qa = v(xdut.xarr.xt7_qa)
let t7_qb = v(xdut.xarr.xt7_qb)
let t8_qc = v(xdut.xarr.xt8_qc)
let t8_qa = v(xdut.xarr.xt8_qa)
let t8_qb = v(xdut.xarr.xt8_qb)
let t9_qc = v(xdut.xarr.xt9_qc)
let t9_qa = v(xdut.xarr.xt9_qa)
let t9_qb = v(xdut.xarr.xt9_qb)
let t10_qc = v(xdut.xarr.xt10_qc)
let t10_qa = v(xdut.xarr.xt10_qa)
let t10_qb = v(xdut.xarr.xt10_qb)
let t11_qc = v(xdut.xarr.xt11_qc)
let t11_qa = v(xdut.xarr.xt11_qa)
let t11_qb = v(xdut.xarr.xt11_qb)
let t12_qc = v(xdut.xarr.xt12_qc)
let t12_qa = v(xdut.xarr.xt12_qa)
let t12_qb = v(xdut.xarr.xt12_qb)
let t13_qc = v(xdut.xarr.xt13_qc)
let t13_qa = v(xdut.xarr.xt13_qa)
let t13_qb = v(xdut.xarr.xt13_qb)
let t14_qc = v(xdut.xarr.xt14_qc)
let t14_qa = v(xdut.xarr.xt14_qa)
let t14_qb = v(xdut.xarr.xt14_qb)
let t15_qc = v(xdut.xarr.xt15_qc)
let t15_qa = v(xdut.xarr.xt15_qa)
let t15_qb = v(xdut.xarr.xt15_qb)
let b0_qc = v(xdut.xarr.xb0_qc)
let b0_qa = v(xdut.xarr.xb0_qa)
let b0_qb = v(xdut.xarr.xb0_qb)
let b1_qc = v(xdut.xarr.xb1_qc)
let b1_qa = v(xdut.xarr.xb1_qa)
let b1_qb = v(xdut.xarr.xb1_qb)
let b2_qc = v(xdut.xarr.xb2_qc)
let b2_qa = v(xdut.xarr.xb2_qa)
let b2_qb = v(xdut.xarr.xb2_qb)
let b3_qc = v(xdut.xarr.xb3_qc)
let b3_qa = v(xdut.xarr.xb3_qa)
let b3_qb = v(xdut.xarr.xb3_qb)
set wr_singlescale
set wr_vecnames
wrdata retime.txt lo vddl_src vssl_src t1_qc t1_qa t1_qb t2_qc t2_qa t2_qb t3_qc t3_qa t3_qb t4_qc
+ t4_qa t4_qb t5_qc t5_qa t5_qb t6_qc t6_qa t6_qb t7_qc t7_qa t7_qb t8_qc t8_qa t8_qb t9_qc t9_qa
+ t9_qb t10_qc t10_qa t10_qb t11_qc t11_qa t11_qb t12_qc t12_qa t12_qb t13_qc t13_qa t13_qb t14_qc
+ t14_qa t14_qb t15_qc t15_qa t15_qb b0_qc b0_qa b0_qb b1_qc b1_qa b1_qb b2_qc b2_qa b2_qb b3_qc
+ b3_qa b3_qb
rusage all
.endc
.end
