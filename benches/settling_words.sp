Nahanni-TX two-tone at the die pins, data moving every word
* Code 128 (reset), then the twotone bench's codes from their envelope's zero:
* 6 words to settle and one coherent period. The die's differential output
* current is saved beside the load voltage, so each word's carrier can be read
* without the board's memory.

.include benches/harness.spice
.include benches/start_code128.spice
.include benches/settling_plan.spice
.model codes d_source(input_file="$ROOT/tests/cases/settling_words_codes.txt")
.model logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/logic/nahanni_logic.vvp"])

vlo lo_src 0 pulse(0 {vddl} {lo_delay} {t_edge} {t_edge} {t_lo/2 - t_edge} {t_lo})
rlo lo_src LO_IN 50
vpin_p OUTP board_p 0
vpin_n OUTN board_n 0
xbrd board_p board_n vdd_src RF nahanni_board

.tran 5p {tstop_settling_words} 0 20p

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
wrdata settling_words.txt i_out rf
wrdata chokes.txt i_choke_p i_choke_n
.endc
.end
