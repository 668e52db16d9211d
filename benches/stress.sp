Nahanni-TX device stress at full scale
* The fullscale bench, with every node voltage written over the measured
* window for the stress post script, which takes the worst |VGS|, |VGD| and
* |VDS| of every MOS device, and each supply domain's ripple and bounce as the
* twotone bench prints them, from the die's rails (VDD, VSS, VDDL, VSSL after
* the bond wires) and the sources' pins (vdd_src, vss_src, vddl_src, vssl_src).

.include benches/harness.spice
.include benches/start_code128.spice
.model codes d_source(input_file="$ROOT/tests/cases/fullscale_codes.txt")
.model logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/logic/nahanni_logic.vvp"])

vlo lo_src 0 pulse(0 {vddl} {lo_delay} {t_edge} {t_edge} {t_lo/2 - t_edge} {t_lo})
rlo lo_src LO_IN 50
xbrd OUTP OUTN vdd_src RF nahanni_board

.tran 5p {tstop_fullscale} {t_stress_start} 20p

.control
set num_threads=1
set filetype=binary
run
write stress.raw
rusage all
.endc
.end
