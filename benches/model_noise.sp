Nahanni-TX output noise at full scale, LO held high
* An estimate: ngspice has no periodic noise analysis, so the cells' noise
* is taken at code 255 with the LO held high, where every unit steers to one
* output, and the LO's square wave is assumed to carry it to the carrier
* unchanged in ratio to the full-scale current.

* LO held high; the LO source is the noise analysis's input and takes no
* part in its output
vlo lo_src 0 dc {vddl} ac 1
.include benches/held_lo.spice

* KLU gives wrong .noise results. The noise analysis solves its own
* operating point without gmin stepping, which needs more iterations.
.options sparse rshunt=1e9 itl1=2000

.control
set num_threads=1
set numdgt=12
alter vcode dc = 255
op
let v_out = v(OUTP) - v(OUTN)
print v_out > model_noise_op.txt
noise v(OUTP, OUTN) vlo dec 10 1e5 1e8
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata model_noise.txt onoise_spectrum
.endc
.end
