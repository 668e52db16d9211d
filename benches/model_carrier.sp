Nahanni-TX model points: carrier amplitude and phase at four codes
* Starts at code 128 (reset), then holds codes 191, 255, 64 and 0 in turn.
* The carrier is read from the die's differential output current into the
* board, which settles within a few LO periods of a code step.

.include benches/harness.spice
.include benches/start_code128.spice
.model codes d_source(input_file="$ROOT/tests/cases/model_codes.txt")
.model logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/logic/nahanni_logic.vvp"])

vlo lo_src 0 pulse(0 {vddl} {lo_delay} {t_edge} {t_edge} {t_lo/2 - t_edge} {t_lo})
rlo lo_src LO_IN 50
vpin_p OUTP board_p 0
vpin_n OUTN board_n 0
xbrd board_p board_n vdd_src RF nahanni_board

.tran 5p {tstop_model} 0 20p

.control
set num_threads=1
save i(vpin_p) i(vpin_n) i(v.xbrd.xfeedp.vmeter) i(v.xbrd.xfeedn.vmeter)
run
let i_out = i(vpin_p) - i(vpin_n)
let i_choke_p = i(v.xbrd.xfeedp.vmeter)
let i_choke_n = i(v.xbrd.xfeedn.vmeter)
set wr_singlescale
set wr_vecnames
wrdata model_carrier.txt i_out
wrdata chokes.txt i_choke_p i_choke_n
.endc
.end
