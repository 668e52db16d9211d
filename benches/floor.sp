Nahanni-TX two-tone numerical floor
* The twotone bench with the die replaced by two current sources whose
* carrier envelope is an exact cosine, so the output holds no third-order
* product and whatever the measurement finds there is the floor of the
* transient and its spectrum. Same timing, board and step control as twotone.

.include benches/clock_plan.spice
.include spice/board.spice
.param ifs=4.59m
.param t_ref={lo_delay}

vbrd vdd_src 0 {vdd}
xbrd dp dn vdd_src RF nahanni_board
vlo lo 0 pulse(-1 1 {lo_delay} {t_edge} {t_edge} {t_lo/2 - t_edge} {t_lo})
benv env 0 v = time < t_two_tone_begin ? 0 : time < t_two_tone_reference ? 0.5*cos(2*3.141592653589793*((time - t_two_tone_begin)/t_clk + two_tone_first_code)/32) : 1
bp vdd_src dp i = {ifs/2}*(1 + v(env)*v(lo))
bn vdd_src dn i = {ifs/2}*(1 - v(env)*v(lo))
cdp dp 0 0.6p
cdn dn 0 0.6p

.tran 5p {tstop_twotone} 0 20p

.control
set num_threads=1
save v(rf)
run
let rf = v(rf)
set wr_singlescale
set wr_vecnames
wrdata floor.txt rf
rusage all
.endc
.end
