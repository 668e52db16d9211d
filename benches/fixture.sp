Nahanni-TX board fixture step
* The die is replaced by two current sources that carry the mixing DAC's
* output: half of full scale each, plus or minus the carrier, whose amplitude
* steps from code 128 to full scale at 20 ns. An AC run first drives the
* outputs with +1 and -1 mA at the carrier for the load that each side sees.

.include benches/clock_plan.spice
.include spice/board.spice
.param ifs=4.59m

vbrd vbrd 0 {vdd}
xbrd dp dn vbrd RF nahanni_board
vlo lo 0 pulse(-1 1 0 {t_edge} {t_edge} {t_lo/2 - t_edge} {t_lo})
venv env 0 pwl(0 {1/255} {fixture_step} {1/255} {fixture_step + 80p} 1)
bp vbrd dp i = {ifs/2}*(1 + v(env)*v(lo))
bn vbrd dn i = {ifs/2}*(1 - v(env)*v(lo))

* array and wire capacitance at each output
cdp dp 0 0.6p
cdn dn 0 0.6p

* differential drive for the AC run, off in the transient
iacp 0 dp dc 0 ac 1m
iacn 0 dn dc 0 ac 1m 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* each output's load at the carrier, die capacitance included
ac lin 1 403e6 403e6
let outp_re = real(v(dp))/1m
let outp_im = imag(v(dp))/1m
let outn_re = -real(v(dn))/1m
let outn_im = -imag(v(dn))/1m
wrdata fixture_ac.txt outp_re outp_im outn_re outn_im

save v(rf)
tran 5p 100n
let rf = v(rf)
wrdata fixture.txt rf
.endc
.end
