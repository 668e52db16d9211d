# A cell that drives its own wiring

The cell's logic now restores its level at every stage that leaves a gate, and
every edge that reaches a switch gate comes from a plain inverter-like stack
with no long device in it. The data bit is taken by the capture flop C on the
WCK falling edge, flop A takes it on the LO falling edge and flop B on the LO
rising edge, as before. Two steering multiplexers then pick A while LO is high
and B while it is low. Each is a pair of three-state inverters,
Y = not (S ? A : B), so XP = not (LO ? QA : not QB) and XN is its complement.
XP and XN each drive the 17 slices of one switch driver, and each slice is an
inverter that drives one 1.8/0.15 finger, either of the switch (wt slices) or
of the dummy load (17 - wt slices).

| Device | Block | W/L (µm) | Gate |
|---|---|---|---|
| MAP1, MBP1 | steer_mux | 2.52/0.15 pfet | data (A, B) |
| MAP2, MBP2 | steer_mux | 1.68/0.15 pfet | SB, S (LO lines) |
| MAN2, MBN2 | steer_mux | 1.68/0.15 nfet | S, SB (LO lines) |
| MAN1, MBN1 | steer_mux | 2.52/0.15 nfet | data (A, B) |
| M2P, M3P | switch_driver | 0.64/0.15 pfet, m = wt and 17 - wt | XP or XN |
| M2N, M3N | switch_driver | 0.42/0.15 nfet, m = wt and 17 - wt | XP or XN |
| M3L | switch_driver | 1.8/0.15 nfet, m = 17 - wt | dummy |

The flops, the WCK inverter and the current stack keep their sizes.

The multiplexers were later made twice as wide (5.04 µm data gates, 3.36 µm
LO gates) to halve their share of the timing spread under mismatch (design
note on cell timing under mismatch).

## Why these ratios

At an LO edge one X falls through its multiplexer's n stack and the other
rises through its p stack. In each multiplexer the stack that turns on and
the other branch's stack that turns off have the same LO line at their
gates, so the output switches like an inverter on that line, at the trip
point that the two stacks set. The n and p stacks have the same widths, so
the n stack is about three times stronger and the trip point sits low. The
falling X therefore starts as soon as its LO line has risen past an nfet
threshold, while the rising X waits until its LO line has fallen well below
the middle. The switch gate that rises follows the early X, and the one that
falls follows the late X, so one switch is fully on before the other turns
off and the pair crosses near the top of VDDL. The crossing level is set by
the ratio of the two stacks, and the crossing instant by the p stack against
the X net's load, which is the 17 slice gates plus their wiring.

The data devices sit next to the rails and are wider (2.52 µm) than the LO
devices next to the output (1.68 µm). The data gates settle half an LO period
before their branch is selected, so their width costs no timing and adds
nothing to the LO lines. Each cell puts 6.7 µm of gate on each of LO and LOB
through its multiplexers, against 4.2 µm in the first cut.

The slice pull-ups went from 0.84 to 0.64 µm. A slice's load is its finger,
about 2.9 fF with the finger's own wiring and the slice's junctions, and the
0.64 µm pull-up still lifts it faster than the X edge that drives the slice,
so the switch gate follows X. The narrower slice cuts the X net's load by a
sixth. With the faster X edges, which leave both devices of every slice on
for less time, it brought the array's VDDL power at tt from 5.25 to 4.66 mW.
Every slice sees one finger, so every weight has the same load per slice and
on X, and every weight crosses within 1.5 ps of the unary cell at every
corner and wiring scale.

No device in the path is long or starved. The pair crosses 217 ps after the
LO edge at tt and 388 ps at ss_cold, and doubling the cell wiring moves that
by a fifth, the same in every weight.

The sizes were chosen on a two-cell transient deck with ideal LO edges, which
was not kept, and then checked in the recorded runs below.

## First cut with the wiring

The first cut had 0.84/0.15 p stacks and 1.26/0.15 n stacks in the
multiplexers and 0.84 µm slice pull-ups. With the estimated wiring it met
every rule of the cell testbench at tt and ss_cold, but the pair crossed 432
ps after the LO edge at tt and 920 ps after it at ss_cold, three quarters of
a half period. Its carrier at ss_cold was half of what it should be
(odd_w16_per_unit 0.50), and the carrier that ignores D was 0.00092 unit per
unit of weight for weight 1, at the edge of its limit. The p stack could not
charge the 30 fF of the X net in time. Widening the multiplexers and
narrowing the slice pull-ups fixed it (first recorded attempt below). The
first cut was not run at ff_hot.

## Wire loads on the schematic

`spice/cell_wire_loads.spice` holds the cell's wiring as capacitors to VSSL,
one block per subcircuit, and `nahanni/cell_wires.py` puts them before that
subcircuit's `.ends` to write `build/netlist/dac_array_wired.spice`
(`make netlist` runs it). The builder multiplies every value by the parameter
`cell_wire_scale`, 1 unless a bench sets it, and stops on a block whose
subcircuit does not exist, a line it cannot read or a net that is not in the
subcircuit. `signoff/nahanni.toml` gives dac_array the wired netlist, so every
bench of the whole circuit runs with it, while `build/netlist/dac_array.spice`
stays the LVS reference of the drawn array.

The values are a floorplan estimate at the wiring budget of the tile, which
the tile's extraction will replace. Each inner logic net gets a third of its
device load at tt (0.95 fF per µm of gate at L = 0.15, 8.4 fF/µm² for the
long keepers, 0.6 fF per µm of drain), never above 10 fF. The switch gates get
0.55 fF per finger (a third of 1.6 fF), so 8.8 fF on a unary cell's SP and
0.55 fF on weight 1, and each dummy node 0.55 fF per dummy finger.

| Net | Device load (fF) | Wiring (fF) |
|---|---|---|
| XP, XN | 21 | 7.0 |
| SP, SN | 2.2 per finger | 0.55 per finger |
| dummy | 2.2 per finger | 0.55 per finger |
| QA, QAN, QB, QBN | 5.6 | 1.85 |
| flop nodes mb and t | 16 | 5.2, 5.3 |
| multiplexer inner nodes pa, pb, na, nb | 2.5 | 0.85 |

The common node, the switch drains and NS are not logic nets and carry no
estimate.

The cell testbench sets `.param cell_wire_scale=1` and prints it, so a run
with `--at cell_wire_scale=2` doubles every capacitor of the file and says so.

## Testbench change

The ten held-data cells of the cell testbench drew their logic supply from
the array's VDDL source, so p_vddl_array_mw held 29 cells' logic, not the
array's 19. They now have their own source, and the testbench prints their
share as p_vddl_held_mw. With the first-cut sizes and the estimated wiring
the two were 5.25 and 2.88 mW at tt, which the old testbench would have read
as 8.13 mW. The 6.82 mW of the first cut without wiring and the 4.89 mW of
the old cell were read the old way.

## Recorded runs

Every run is `signoff sim signoff/nahanni.toml cell --corner X --out
build/FOLDER`, with `--at cell_wire_scale=2` where the scale is 2. Skew is the
worst of weights 8 to 1 against the unary cell, the crossing and dip are the
range over the weights, and the even carrier is the worst weight.

| Run | Commit | Corner | Scale | Crossing after LO (ps) | Worst skew (ps) | Crossing (of VDDL) | Dip (mV) | com_min_w1 (V) | Even carrier (unit per unit) | c_setup, a_setup, b_hold (ps) | p_vddl_array (mW) | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| first cut, cell0_tt | 18be655 with the wiring | tt | 1 | 432 | -0.30 | 0.999 | 38 to 39 | 0.773 | 0.00023 | 441, 747, 484 | 5.25 | 5.3 |
| first cut, cell0_ss_cold | 18be655 with the wiring | ss_cold | 1 | 920 | 0.80 | 1.000 | 41 to 42 | 0.562 | 0.00092 | 631, 530, 721 | 2.70 | 5.5 |
| cell1_tt | 95c60d0 | tt | 1 | 217 | -1.25 | 0.967 to 0.970 | 35 to 39 | 0.765 | 0.0000021 | 444, 746, 485 | 4.66 | 6.9 |
| cell1_ss_cold | 95c60d0 | ss_cold | 1 | 388 | 1.24 | 0.986 to 0.988 | 29 to 31 | 0.554 | 0.000058 | 635, 529, 722 | 3.68 | 7.1 |
| cell1_ff_hot | 95c60d0 | ff_hot | 1 | 149 | -0.64 | 0.934 to 0.936 | 33 to 39 | 0.992 | 0.000014 | 349, 853, 374 | 7.02 | 6.8 |
| cell1_tt_x2 | 5e428b2 | tt | 2 | 256 | -1.48 | 0.968 to 0.971 | 35 to 37 | 0.766 | 0.0000016 | 444, 713, 518 | 5.54 | 5.9 |
| cell1_ss_cold_x2 | 5e428b2 | ss_cold | 2 | 459 | 1.25 | 0.990 to 0.991 | 28 to 29 | 0.556 | 0.00011 | 635, 474, 776 | 4.33 | 6.1 |
| cell1_ff_hot_x2 | 5e428b2 | ff_hot | 2 | 176 | -0.71 | 0.934 to 0.936 | 35 to 39 | 0.989 | 0.000022 | 349, 828, 399 | 8.29 | 5.9 |

The first cut ran on the schematics of commit 18be655 with the builder of
commit 95c60d0 and a first estimate made the same way for its own sizes (XP
and XN at 7.6 fF, the flop outputs at 0.95 fF, the multiplexer inner nodes at
0.35 and 0.5 fF). Each run used one core of a shared machine, and its CPU
time is within a few seconds of its wall time.

Every rule of the cell testbench holds at all three corners with the
estimated wiring and at all three with it doubled. The array's VDDL power is
judged at tt with the estimated wiring (4.66 mW against 5.5 mW). With the
wiring doubled it reads 5.54 mW. The crossing stays above the old cell's
0.900, 0.923 and 0.896 at tt, ss_cold and ff_hot, and the common node dips
less than the old cell's 46, 32 and about 40 mV.

## Whole circuit

Each run is `signoff sim signoff/nahanni.toml BENCH --corner X --out
build/FOLDER`, with `--samples 0` for the leakage bench, on the estimated
wiring.

| Bench | Corner | Commit | Figures | Old cell | CPU (min) |
|---|---|---|---|---|---|
| leakage | tt | 5e428b2 | -48.21 dBc (residual 1055.7 µV, full scale 271.78 mV) | about -48.5 dBc (1034 µV, 274.2 mV) | 5.5 |
| fullscale | tt | 5e428b2 | -1.32 dBm (carrier 271.77 mV, LO edge 42.5 ps) | -1.26 dBm | 5.1 |
| fullscale | ss_cold | 65b1f70 | -1.77 dBm (carrier 257.78 mV, LO edge 52.4 ps) | -1.54 dBm (264.86 mV) | 3.4 |
| leakage | ss_cold | ef2e4bb | -49.02 dBc (912.27 µV, 257.8 mV) | -48.3 dBc (1013 µV, 264.86 mV) | 4.9 |
| twotone | tt | 647efa5 | IM3 -49.09 dBc, circuit's own IM3 -67.74 dBc, tone -12.07 dBFS, supply 16.79 mW | -49.05 dBc, -68.8 dBc, -12.06 dBFS, 15.0 mW | 26.4 |

The full-scale carrier is 0.08 dB under the old cell's at tt and 0.24 dB
under it at ss_cold. While both switches conduct, the current splits evenly
between the outputs and carries no carrier, and the overlap is longest at
ss_cold, where the two X edges lie furthest apart. A smaller overlap would
bring the crossing at ff_hot closer to the old cell's 0.896, and the
full-scale row keeps 1.2 dB of margin, so we left it.

The two-tone supply power rose by 1.8 mW to 16.79 mW at tt. That is inside
the 18 mW budget at tt (Nahanni-TX architecture, section Budgets) before the
drawn LO, LOB and WCK lines add theirs. The
circuit's own IM3 moved from -68.8 to -67.74 dBc, 3.7 dB inside its -64 dBc
row.

## Not run

The INL, model and mismatch leakage benches were not run with these sizes
and the wiring, nor any bench at ff_hot other than the cell testbench. The
multiplexers put about 2.5 µm more gate on each of LO and LOB per cell, about
50 fF on each line across the array, and the LO driver's VDDL power in the
cell testbench rose from 3.18 to 3.30 mW at tt. The extraction of the new
tile has not been run, so the wiring is still the estimate. The present
layout script still draws the array with these sizes, and `signoff run
signoff/dac_array.toml --only drc,lvs` passed both checks on commit 647efa5,
but its wiring is not the tile's.

## With the drawn tile's wire loads

Once the tile was drawn, its extraction replaced the estimate
(`python3 -m nahanni.cell_wire_loads`, tile commit 2f06430), and the cell
testbench was run again on commit b083b6f (`--at cell_wire_scale=1` and `2`).
Every rule still holds at tt, ss_cold and ff_hot, with the wiring doubled
too, except the weight-1 skew: 2.66, 4.30 and 3.38 ps at tt, ss_cold and
ff_hot, and 7.56 and 6.89 ps doubled. The array's VDDL power is 4.45 mW at tt
against the 5.5 mW budget. The weight-1 slice drives a drain strap of its own,
which the estimate did not have (design note on the weight-1 cell late on its
drawn switch gate).
