# Cell timing under mismatch on the drawn array

A cell's timing is the instant its current moves from one output to the
other. The cell testbench now reads it on the switch currents instead of the
SP/SN voltage crossing, which at ss_cold lies on the flat top of both gate
edges. With that measure we found two causes for the drawn array's wide
quadrature spread at code 128. The larger one is in the model, not in the
silicon: the merged extraction gave every group of parallel driver slices
the mismatch of a single slice. The smaller one is real: a unary cell's
commutation spread by about 3 ps (σ) at ss_cold, half of it from its steering
multiplexers. The multiplexers are now twice as wide, which brings the unary
cells to about 1 ps on the extraction and 1.4 ps on the schematic. Weights 2
and 1 still spread by about 4 ps, and the weight-1 cell is still late.

## What the cell testbench measures

T1 takes the data, so the capture and setup figures still see a word change
every word. T2 to T8 and the four binary cells hold D = 1 and T9 to T15 hold
D = 0, so each of them commutes at every LO edge. For each cell the testbench
saves the drain currents of M3P and M3N and prints:

| Figure | What it is |
|---|---|
| `skew_w8_ps` .. `skew_w1_ps` | the worst edge's lead or lag of the commutation instant (M3P and M3N drain currents equal) against T2, which holds the same data (the 3 ps rule) |
| `comm_w16_ps` .. `comm_w1_ps` | the commutation instant after the LO/LOB crossing at the cells, mean over 14 edges |
| `delay_w16_ps` .. `delay_w1_ps` | the phase of the fundamental of M3P minus M3N drain current over six LO periods, against that of LO - LOB, in ps (`delay_w16_ps` is the mean over T2 to T15, `delay_t2_ps` is T2 alone) |
| `delay_spread_w16_ps` | the spread of that delay over T2 to T15, pooled within the D = 1 and D = 0 groups |
| `cross_w16_frac` .. `cross_w1_frac` | the SP/SN crossing level against VDDL (the R5 level rule, unchanged) |
| `held_w16_one_ps` .. `held_w1_zero_ps` | the carrier delay of each held-data cell's output current after its ideal LO |

We added the delay because the commutation comes in two steps. The gate that
rises turns its switch on first, and for 100 to 200 ps at ss_cold both
switches conduct, so the current splits between them by their own
thresholds. The falling gate then turns its switch off. The equal-current
instant falls in the first step, and under mismatch it jumps across the
overlap: over six mismatch samples at ss_cold the binary skews read -12 to
+30 ps, and one sample's equal-current search failed outright (-1250 ps). The
carrier weighs both steps. A delay that is the same on both kinds of edge
moves the carrier's phase, while one that is opposite on the two kinds only
changes the duty cycle, so the phase over whole LO periods is what the
carrier sees. We read the mismatch spread on the delay.

## Why the drawn array spread more than its schematic

The leakage bench's samples at ss_cold were rerun by hand from their run
folders with every cell's switch currents and gates saved, and stopped at 21
ns, after the code-128 window (about 3 CPU-minutes a run). The carrier of each
cell is the fundamental of its M3P minus M3N drain current over the four
measured LO periods, and their sum reproduces the bench's figure: -38.71 dBc
for sample 4 on the extraction, where the bench read -38.7.

In sample 4 the quadrature part of the unary cells' carriers spread by up to
0.054 of a unit, about 20 ps of delay, while their equal-current instants
spread by only 1.8 ps. The falling gates of T10, T11 and T13 passed 1.3 V 20
to 50 ps later than without mismatch. The merged extraction writes each group
of parallel driver slices as one device with m = N and leaves out the kit's
`mult`. The kit's nfet and pfet models scale the threshold mismatch by
1/sqrt(l·w·mult) and never look at m, so the sixteen slices of a unary driver
got the mismatch of one 0.42 µm slice, four times what sixteen independent
slices average to, where the schematic writes `mult=wt m=wt`. Weight 8 got
2.8 times, weight 2 1.4 times and weight 1 the same, which is why the
quadrature spread widened while the in-phase part, set by M1, did not.

Reruns of sample 4 on the extraction of commit d46a82b at ss_cold:

| Deck | Unary delay spread (ps) | Carrier I, Q (LSB) | Carrier (dBc) | CPU (min) |
|---|---|---|---|---|
| merged extraction as `make merged` writes it | 9.34 | 1.93, 2.24 | -38.71 | 3.2 |
| the same with `mult` equal to m on every merged group | 3.44 | 1.19, 0.29 | -46.35 | 3.0 |
| as above, the multiplexers without mismatch | 1.87 | 1.23, 0.43 | -45.84 | 3.3 |
| as above, the driver slices without mismatch | 2.11 | 0.99, -0.29 | -47.84 | 2.7 |

Mismatch is taken off a group by giving it `mult=1e6`, which the kit uses
only in the mismatch term. With `mult` written, the eight samples read
-45.83 dBc at worst, the in-phase part spreads by 0.137 LSB and the
quadrature part by 0.239 LSB (σ over the samples), and a unary cell's delay by
2.96 ps (root mean square of the eight pooled spreads). On the schematic the
cell testbench gives 2.84 ps over six samples, so the grounded wire loads
predict the extraction once both carry the same statistics.

They also predict it without mismatch. In the leakage bench at ss_cold the
schematic with the tile's wire loads gives each cell's switch current delay
within 0.4 to 2.3 ps of the extraction's, and the same equal-current instants
within 2 ps for weights 2 to 16 (6 ps for weight 1). The multiplexer outputs
do couple to LO and LOB (0.45 and 0.30 fF) and to their own switch gate (0.85
fF), but they carry about 27 fF of device load and wiring, and that coupling
moves no cell by more than the schematic already shows.

The merged netlist with `mult` written passes LVS (`signoff run
signoff/dac_array.toml --only lvs`) and the merging script's model check,
because `mult` enters nothing but the mismatch term. `nahanni/merge.py` is
not changed on this branch. Until it writes `mult`, the whole circuit's
benches on the extraction overstate the timing spread.

## Wider multiplexers

The real spread comes in equal shares from the multiplexers and the driver
slices. A multiplexer is one per cell whatever the weight, and its rising
output comes through the weaker p stack by design, so a threshold step in any
of its eight devices moves the falling switch gate. Every multiplexer device
is now twice as wide (data gates 5.04 µm, LO gates 3.36 µm), so their
threshold mismatch is about half and the X edges are faster. The ratio of the
n and p stacks is kept, and the crossing level moves from 0.988 to 0.970 of
VDDL at ss_cold and from 0.937 to 0.885 at ff_hot. The layout script drew
the wider devices from the cell netlist without a change of its own, DRC and
LVS pass (`signoff run signoff/dac_array.toml --only drc,lvs`), and the
array grows from 88,339 to 90,168 µm². The tile's wire loads were written again from its
extraction (XP and XN 7.07 fF, QA 4.42 fF). LO and LOB now carry 245 and 226
fF of wiring, and each cell puts 13.4 µm of gate on each of them.

Delay spread at ss_cold, σ over mismatch samples, in ps:

| Multiplexers | Netlist | Current | Samples | 16 | 8 | 4 | 2 | 1 |
|---|---|---|---|---|---|---|---|---|
| first | schematic | switch | 6 | 2.84 | 4.73 | 4.37 | 5.89 | 12.73 |
| first | schematic | held cells' output | 6 | 2.70 | 5.16 | 6.27 | 8.09 | 11.05 |
| first | extraction with `mult` | switch | 8 | 2.96 | 4.81 | 3.38 | 4.24 | 8.78 |
| wider | schematic | switch | 4 | 1.38 | 0.83 | 1.01 | 4.04 | 8.02 |
| wider | schematic | held cells' output | 4 | 1.50 | 2.84 | 3.53 | 3.28 | 4.86 |
| wider | extraction with `mult` | switch | 8 | 0.92 | 1.15 | 1.02 | 3.80 | 3.43 |

The weight-16 figure is the spread over the fourteen or fifteen unary cells
of a run, pooled over the samples, so it rests on 12 or 13 degrees of freedom
a sample. Every other weight has one array cell a sample (and two held cells
on the schematic), so with four to eight samples its figure is good to about
a third. On the extraction the binary cells are taken against the unary
cells' mean of the same sample. The schematic rows of the first multiplexers
are `signoff sim signoff/nahanni.toml cell --corner ss_cold --schematic
--samples 6` on commit d46a82b (6.5 to 7 CPU-minutes a sample). The wider
multiplexers were run on that testbench by hand, with the multiplexer sizes
edited in the run folder and the first tile's wire loads (seeds 1 to 4, 6.2
to 7.1 CPU-minutes each). The extraction rows are hand reruns of the leakage
bench (seeds 1 to 8, about 3.5 CPU-minutes each), on commit d46a82b and on the
layout of commit f82c4bc.

Without mismatch, on commit f82c4bc (`signoff sim signoff/nahanni.toml cell
--corner X --schematic`, schematic with the new tile's wire loads):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| commutation of the unary cell after LO (ps) | 133.2 | 299.8 | 184.8 |
| commutation skew, weights 8, 4, 2, 1 (ps) | 0.03, 0.36, 1.10, 5.45 | -0.33, 0.34, 1.34, 10.04 | 0.05, 0.34, 1.07, 4.18 |
| switch current delay of the unary cell (ps) | 103.3 | 191.8 | 65.4 |
| switch current delay against it, weights 8, 4, 2, 1 (ps) | 0.4, 1.5, 3.5, 8.2 | 1.2, 2.7, 5.2, 12.4 | 0.4, 1.1, 2.6, 5.9 |
| held cells' output delay against weight 16, weights 8, 4, 2, 1 (ps) | 0.9, 2.7, 6.1, 17.2 | 0.9, 3.2, 7.5, 21.7 | 0.7, 2.1, 4.8, 13.6 |
| SP/SN crossing, weight 16 and weight 1 (of VDDL) | 0.933, 0.925 | 0.970, 0.968 | 0.885, 0.876 |
| common-node dip, weight 16 and weight 1 (mV) | 25, 10 | 28, 18 | 24, 25 |
| array VDDL power (mW) | 4.68 | 3.74 | 6.37 |
| LO driver VDDL power (mW) | 3.63 | 2.71 | 4.90 |
| CPU (min) | 6.2 | 6.2 | 6.8 |

The crossing sits lower because the faster X edges shorten the overlap, but
at ff_hot 0.885 of VDDL is still 1.75 V against a switch source at 1.01 V, and
the common node dips by 25 mV at most, so one switch always conducts. The
array's VDDL power at tt rises by 0.27 mW to 4.68 mW, inside its 5.5 mW, and
the LO driver's by 0.33 mW. The carrier that ignores D stays below 0.00004
unit per unit of weight.

The first multiplexers gave, on commit d46a82b:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| commutation of the unary cell after LO (ps) | 178.7 | 349.2 | 221.1 |
| commutation skew, weights 8, 4, 2, 1 (ps) | -0.26, 0.17, 1.27, 8.12 | -0.86, -0.67, 0.84, 10.79 | -0.17, 0.18, 1.03, 6.00 |
| switch current delay of the unary cell (ps) | 157.2 | 284.7 | 102.0 |
| switch current delay against it, weights 8, 4, 2, 1 (ps) | 0.3, 1.6, 4.2, 11.2 | 1.0, 2.5, 4.9, 12.1 | 0.4, 1.4, 3.4, 8.1 |
| held cells' output delay against weight 16, weights 8, 4, 2, 1 (ps) | 0.8, 2.8, 6.9, 20.1 | | 0.7, 2.3, 5.4, 15.7 |
| SP/SN crossing, weight 16 and weight 1 (of VDDL) | 0.970, 0.968 | 0.988, 0.989 | 0.937, 0.933 |
| array VDDL power (mW) | 4.42 | 3.44 | 6.76 |
| LO driver VDDL power (mW) | 3.30 | 2.46 | 4.49 |
| CPU (min) | 6.8 | 6.7 | 6.4 |

The ss_cold run of the first multiplexers was made on the testbench just
before commit d46a82b, which added only the held cells' delays.

## Carrier at code 128 on the extraction

Hand reruns of the leakage bench's code-128 window with `mult` written, the
carrier summed from the cells' switch currents (dBc):

| Corner | Nominal | Worst of 8 samples | Samples |
|---|---|---|---|
| ss_cold, first multiplexers (commit d46a82b) | -48.18 | -45.83 | -46.14, -46.82, -48.42, -46.35, -47.15, -48.05, -45.83, -47.77 |
| ss_cold, wider multiplexers (layout of commit f82c4bc) | -47.73 | -45.73 | -46.02, -45.73, -49.18, -48.58, -47.02, -47.53, -46.50, -50.75 |
| tt, wider multiplexers | -47.99 | -46.31 | -46.68, -46.31, -49.16, -49.09, -47.13, -47.44, -47.00, -50.41 |
| ff_hot, wider multiplexers | -48.10 | -46.54 | -46.95, -46.54, -49.36, -48.99, -47.48, -47.86, -47.18, -50.50 |

These are not the bench's own figures, which need the full 43 ns run and its
post-processing, but they reproduce them: -38.71 against -38.7 dBc for the
old sample 4.

Seeds 1 to 8 are the samples that `--samples 8` draws, and each run took 3.1
to 3.6 CPU-minutes (6.5 for two runs at ff_hot while the machine was full).
On the same runs the unary cells spread by 0.91 ps at tt and 0.30 ps at
ff_hot, and weights 8, 4, 2 and 1 by 0.95, 1.22, 2.58 and 5.07 ps at tt and
0.31, 0.19, 1.08 and 2.58 ps at ff_hot.

## What is left

The weight-1 cell commutes 4 to 10 ps after the unary cell at every corner,
and its output current lags by 14 to 22 ps. Its one slice drives a strap of
its own, and its switch and cascode nodes carry more wiring and end diffusion
per unit than a unary cell's. At code 128 that is ω·12 ps = 0.03 LSB of
quadrature carrier, but it breaks the 3 ps rule. Weights 2 and 1 also spread
by about 4 ps under mismatch on the extraction (4 and 8 ps on the schematic),
because their one or two slices cannot average their thresholds. Both need
the binary slices changed, not the multiplexer.

The wider multiplexers put twice the gate on LO and LOB, so the LO edges at
the cells, the supply power, the full-scale power and the two-tone figures of
the whole circuit may move. None of those benches was run with them.
