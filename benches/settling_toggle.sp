Nahanni-TX carrier at the die pins, code pairs held and toggled every word
* Code 128 (reset), then for each of two code pairs near k = 64 the lower code
* held (5 words for the first pair, 3 for the second), the pair toggled every
* word for 6 words, and the upper code held for 3 words. The die's
* differential output current is saved.

.include benches/harness.spice
.include benches/start_code128.spice
.include benches/settling_plan.spice
.model codes d_source(input_file="$ROOT/tests/cases/settling_toggle_codes.txt")
.model logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/logic/nahanni_logic.vvp"])

vlo lo_src 0 pulse(0 {vddl} {lo_delay} {t_edge} {t_edge} {t_lo/2 - t_edge} {t_lo})
rlo lo_src LO_IN 50
vpin_p OUTP board_p 0
vpin_n OUTN board_n 0
xbrd board_p board_n vdd_src RF nahanni_board

.tran 5p {tstop_settling_toggle} 0 20p

.control
set num_threads=1
save v(rf) i(vpin_p) i(vpin_n) i(v.xbrd.xfeedp.vmeter) i(v.xbrd.xfeedn.vmeter)
run
let rf = v(rf)
let i_out = i(vpin_p) - i(vpin_n)
let i_choke_p = i(v.xbrd.xfeedp.vmeter)
let i_choke_n = i(v.xbrd.xfeedn.vmeter)
set wr_singlescale
set wr_vecnames
wrdata settling_toggle.txt i_out rf
wrdata chokes.txt i_choke_p i_choke_n
.endc
.end
