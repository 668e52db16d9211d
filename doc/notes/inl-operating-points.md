# INL by operating points

With LO_IN held at VDDL, flop A's master follows D and its slave holds, and
each steering multiplexer passes QA to SP and its complement to SN. The array
is then a static DAC, and the INL bench takes every code as a DC operating
point of the whole die (supplies through their bond wires, IREF with its
source impedance, 100 ohm to VDD on each output). One source (vcode) sets the
code. Behavioural sources derive every cell's D from it, and two more per cell
hold the two bistable nodes at the code's levels: the slave node s of flop A
and the master node m of flop B. Each hold has an ammeter. The bench changes
the code with `alter vcode` and runs `op` again, so the run keeps one mismatch
draw without a `reset`.

For each point the post script checks that the point is the code it should
be, that LO reads high and LOB low, that every m and s node of both flops sits
within 10% of VDDL of its commanded level, and that no hold carries more than
100 nA. A hold that fights its flop's keeper carries microamperes, so a point
that passes is also an operating point of the die without the holds. It also
fails the run when ngspice's log shows a transient operating point, when a
point is missing or garbled, and when code 0, taken first and again last,
moves by more than 0.001 LSB.

## What failed on the way

| Attempt | What happened |
|---|---|
| `.nodeset` on m and s of both flops, `alterparam` and `reset` per code | Plain Newton iteration failed at every code and gmin stepping drops the nodesets, so the flops came out in whatever state the stepping reached (code 255 read with cell t9 at 0.97 V and b0 in the wrong state). Each `reset` also re-reads the 11,800-line deck, about 15 s a point. |
| Holds through 10 kohm, `alter` per code, no shunt | The states came out right, but codes 192 and 224 failed dynamic gmin, true gmin and source stepping, and ngspice went on to its transient operating point (`Note: Transient op started`) without an error. |
| A `.dc` sweep of vcode | Continuation failed at nearly every step and fell back to gmin stepping, and one step ended in the transient operating point as well. |
| Holds as sources, `gshunt=1e-9` | Every point converged. Sample 2 then read code 0 0.0054 LSB apart at the start and the end of the run. The offset (0.19 uA) is the shunt's own effect at code 0: ngspice puts the shunt in only once gmin stepping has run, and the first point had converged without it. |

The bench now uses `.options gshunt=1e-9 noopiter`, so every point begins with
gmin stepping from zero and ends with the shunt in place. This also makes each
point independent of the point before, and the repeated code 0 reads the same
to all printed digits. In sample 1 the shunt moved the INL at code 128 from
0.0610 to 0.0607 LSB (the same point solved without it), and at the ends it
takes about 0.2 uA off each output, a gain error of 4e-5.

## Cost

In these runs one operating point costs 1 to 5 s of CPU and the deck costs
about 6 s to load. The inl bench takes 26 points (21 states, codes 64, 127,
128 and 191, code 0 again), about 50 s of CPU a sample. Taking all 256 codes
directly costs about 8 CPU-minutes a sample, so the bench keeps the
superposition and the recorded sweep (`make inl-sweep`) takes every code once
without mismatch.

Codes 64 and 128 are themselves superposition states, so their printed
superposition error is zero and only shows that the points repeat. Codes 127
and 191 test the superposition, and they agree with it within 1e-4 LSB.
