Nahanni-TX carrier leakage at code 128
* Code 128 from a correct operating point, 4 LO cycles of running LO, 4 LO
* cycles measured. Then code 255, 4 cycles to settle and 4 for the full-scale
* reference.

.include benches/harness.spice
.include benches/start_code128.spice
.model codes d_source(input_file="$ROOT/tests/cases/leakage_codes.txt")
.model logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/logic/nahanni_logic.vvp"])

vlo lo_src 0 pulse(0 {vddl} {lo_delay} {t_edge} {t_edge} {t_lo/2 - t_edge} {t_lo})
rlo lo_src LO_IN 50
xbrd OUTP OUTN vdd_src RF nahanni_board

* reltol 2e-3 saves a quarter of the time points and moves the carrier by at
* most 0.23 dB (simulator rate record)
.options reltol=2e-3
.tran 5p {tstop_leakage} 0 20p

.control
set num_threads=1
save v(rf) i(v.xbrd.xfeedp.vmeter) i(v.xbrd.xfeedn.vmeter)
run
let rf = v(rf)
let i_choke_p = i(v.xbrd.xfeedp.vmeter)
let i_choke_n = i(v.xbrd.xfeedn.vmeter)
set wr_singlescale
set wr_vecnames
wrdata leakage.txt rf
wrdata chokes.txt i_choke_p i_choke_n
rusage all
.endc
.end
