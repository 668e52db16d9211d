Nahanni-TX two-tone
* Code 128 (reset), then the two-tone codes from their envelope's zero: 6
* words to settle and one coherent period of 32 words (158.8 ns) measured,
* then code 255 for the full-scale reference. Supply power, each domain's share
* and each die supply's ripple against its pins (the die's rails after the bond
* wires, the sources before them) are taken over the measured period.

.include benches/harness.spice
.include benches/start_code128.spice
.model codes d_source(input_file="$ROOT/tests/cases/twotone_codes.txt")
.model logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/logic/nahanni_logic.vvp"])

vlo lo_src 0 pulse(0 {vddl} {lo_delay} {t_edge} {t_edge} {t_lo/2 - t_edge} {t_lo})
rlo lo_src LO_IN 50
xbrd OUTP OUTN vdd_src RF nahanni_board

.tran 5p {tstop_twotone} 0 20p

.control
set num_threads=1
save v(rf) v(vdd_src) v(vss_src) v(vdd) v(vss) i(vdd_src)
save v(vddl_src) v(vssl_src) v(vddl) v(vssl) i(vddl_src)
save i(v.xbrd.xfeedp.vmeter) i(v.xbrd.xfeedn.vmeter)
run
let rf = v(rf)
let i_vdd = -i(vdd_src)
let i_vddl = -i(vddl_src)
let vdd_die = v(vdd)
let vss_die = v(vss)
let vddl_die = v(vddl)
let vssl_die = v(vssl)
let i_choke_p = i(v.xbrd.xfeedp.vmeter)
let i_choke_n = i(v.xbrd.xfeedn.vmeter)
set wr_singlescale
set wr_vecnames
wrdata twotone.txt rf
wrdata supply.txt vdd_src vss_src vdd_die vss_die i_vdd vddl_src vssl_src vddl_die vssl_die i_vddl
wrdata chokes.txt i_choke_p i_choke_n
rusage all
.endc
.end
