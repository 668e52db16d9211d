# INL bench stopped on time-step failures at CLK edges

The first INL bench held the LO and let the step grow to 100 ps between
events, with slots of four CLK periods. With the weight-scaled cells, six of
the ten mismatch samples at tt stopped with 'timestep too small' (1.25e-22 s),
each exactly at a corner of the CLK source's ramp (its start or end), and the
full 256-code sweep stopped the same way at 88.7 ns. Rerunning one failing
deck by itself finished, so the failure depends on more than the deck, most
likely on the timing of the logic co-simulation against the large steps. The
whole-circuit benches that run the LO (step limit 10 ps) never failed in about
fifty runs. The INL bench now uses the same 10 ps step limit, and its slots
are two CLK periods so the run stays near 270 ns. The differential output
settles within 0.3 ns of the LO pulse, so the 2.7 ns left before the sample
window is ample.
