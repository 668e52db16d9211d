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
set wr_singlescale
set wr_vecnames
wrdata retime.txt all
rusage all
.endc
.end
