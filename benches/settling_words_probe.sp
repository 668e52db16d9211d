Nahanni-TX two-tone at the die pins, with the LO lines and outputs probed
* Copy of the settling_words deck that also saves LO, LOB and WCK at the
* array's ports and both die outputs, to time every LO edge of the record.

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
save v(rf) v(xdut.lo) v(xdut.lob) v(xdut.wck) v(outp) v(outn) i(vpin_p) i(vpin_n) i(v.xbrd.xfeedp.vmeter) i(v.xbrd.xfeedn.vmeter)
run
let rf = v(rf)
let i_out = i(vpin_p) - i(vpin_n)
let i_choke_p = i(v.xbrd.xfeedp.vmeter)
let i_choke_n = i(v.xbrd.xfeedn.vmeter)
set wr_singlescale
set wr_vecnames
wrdata settling_words_probe.txt i_out rf
let lo = v(xdut.lo)
let lob = v(xdut.lob)
let wck = v(xdut.wck)
let outp = v(outp)
let outn = v(outn)
wrdata settling_words_lines.txt lo lob wck outp outn
wrdata chokes.txt i_choke_p i_choke_n
.endc
.end
