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
| `.nodeset` on m and s of both flops, `alterparam` and `reset` per code | Plain Newton iteration failed at most codes, and gmin stepping drops the nodesets, so the flops came out in whatever state the stepping reached (code 255 read with cell t9 at 0.97 V and b0 in the wrong state). Each `reset` also re-reads the 11,800-line deck, about 15 s a point. |
| Holds through 10 kohm, `alter` per code, no shunt | The states came out right, but codes 192 and 224 failed dynamic gmin, true gmin and source stepping, and ngspice went on to its transient operating point (`Note: Transient op started`) without an error. |
| A `.dc` sweep of vcode | Continuation failed at nearly every step and fell back to gmin stepping, and one step ended in the transient operating point as well. |
| Holds as sources, `gshunt=1e-9` | Every point converged. Sample 2 then read code 0 0.0054 LSB apart at the start and the end of the run. The offset (0.19 uA) is the shunt's own effect at code 0: ngspice puts the shunt in only once gmin stepping has run, and the first point had converged without it. |

| `gshunt=1e-9 noopiter` | Every point began with gmin stepping and ended with the shunt in place, and the repeated code 0 read the same. With the capture flop and the word clock flop in the die this took about 30 s a point, 13 CPU-minutes a sample. |

The bench now uses `.options rshunt=1e9`, which puts the same 1 nS from every
node to ground at every point whether gmin stepping runs or not, so each
point is independent of the one before without forcing the stepping. The
capture flop's two nodes and the word clock flop's master are held as well,
so no bistable node is left free. The nominal run at tt then takes 26 points
in about 1.5 minutes and reads the repeated code 0 the same at both ends. In
sample 1 the shunt moved the INL at code 128 from 0.0610 to 0.0607 LSB (the
same point solved without it), and at the ends it shrinks the differential
current by 0.19 uA, a gain error of 4e-5.

## Results

These come from `signoff sim signoff/nahanni.toml inl --corner tt --samples 10`
on the bench as it stood in the commit that added this note, before the
capture flop (`gshunt` with `noopiter`). Every sample gave
a figure, no point needed the transient fallback, and the repeated code 0 read
the same at both ends of every run.

| Sample | inl_lsb | Worst code | superposition_error_lsb |
|---|---|---|---|
| 1 | 0.106 | 113 | 8.8e-5 |
| 2 | 0.101 | 62 | 8.2e-5 |
| 3 | 0.149 | 194 | 1.03e-4 |
| 4 | 0.074 | 60 | 9.6e-5 |
| 5 | 0.148 | 177 | 1.00e-4 |
| 6 | 0.064 | 24 | 1.05e-4 |
| 7 | 0.097 | 94 | 9.6e-5 |
| 8 | 0.093 | 175 | 9.0e-5 |
| 9 | 0.120 | 88 | 8.9e-5 |
| 10 | 0.163 | 160 | 9.8e-5 |

The worst sample gives 0.163 LSB against the specification's 0.6 LSB. Without
mismatch the sweep of all 256 codes gives 0.0005 LSB.

## Cost

Run alone, one sample of the inl bench (26 points: 21 states, codes 64, 127,
128 and 191, code 0 again) took 38 s of CPU, about 6 s of it to load the deck
and about 1.2 s a point. The recorded sweep of all 256 codes and the repeated
code 0 took 4.5 CPU-minutes (`make inl-sweep`, in the recorded run of the INL sweep). Taking all
256 codes in each of the ten samples would cost about 45 CPU-minutes against
6.5, while the sweep shows the superposition within 1e-4 LSB of every code, so
the bench keeps the superposition.

Codes 64 and 128 are themselves superposition states, so their printed
superposition error is zero and only shows that the points repeat. Codes 127
and 191 test the superposition, and they agree with it within 1e-4 LSB.
