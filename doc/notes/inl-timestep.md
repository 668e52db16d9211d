# INL bench stops on time-step failures

The INL bench holds the LO, lets the step grow to 100 ps between events, and
uses slots of four CLK periods. With the weight-scaled cells, six of the ten
mismatch samples at tt stopped with 'timestep too small' (1.25e-22 s), each
exactly at a corner of the CLK source's ramp, and the full 256-code sweep
stopped the same way at 88.7 ns. Rerunning one failing deck by itself
finished, so the failure depends on more than the deck, most likely on the
timing of the logic co-simulation. The four samples that finished gave 0.061
to 0.133 LSB.

A first attempt gave the bench the 10 ps step limit of the benches that run
the LO, which never failed in about fifty runs, with two-word slots to keep
the run short. It did not help: the first three samples all stopped the same
way, at CLK ramp corners and once 170 ps into an LO_IN pulse, with the step
down to 1.25e-23 s. That attempt was taken back. The cause is still open, so
the INL row stays on the pending list.
