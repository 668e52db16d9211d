Nahanni-TX full-scale carrier
* Starts at code 128 (reset), steps to code 255, settles 4 LO cycles and
* measures 4 at the 50 ohm load. Also reports the LO edges and crossing skew
* at the array's pins.

.include benches/harness.spice
.include benches/start_code128.spice
.model codes d_source(input_file="$ROOT/tests/cases/fullscale_codes.txt")
.model logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/logic/nahanni_logic.vvp"])

vlo lo_src 0 pulse(0 {vddl} {lo_delay} {t_edge} {t_edge} {t_lo/2 - t_edge} {t_lo})
rlo lo_src LO_IN 50
xbrd OUTP OUTN vdd_src RF nahanni_board

.tran 5p {tstop_fullscale} 0 20p

.control
set num_threads=1
save v(rf) v(xdut.lo) v(xdut.lob) i(v.xbrd.xfeedp.vmeter) i(v.xbrd.xfeedn.vmeter)
run
let rf = v(rf)
let lo = v(xdut.lo)
let lob = v(xdut.lob)
let i_choke_p = i(v.xbrd.xfeedp.vmeter)
let i_choke_n = i(v.xbrd.xfeedn.vmeter)
set wr_singlescale
set wr_vecnames
wrdata fullscale.txt rf lo lob
wrdata chokes.txt i_choke_p i_choke_n
rusage all
.endc
.end
