# Tile wiring budget missed on the flop nets and the weight-1 switch gate

The drawn tile meets the 10 fF cap on every inner logic net (worst 6.53 fF)
and holds LO, LOB and WCK to 323, 315 and 160 fF, but two rows of the budget
are missed (`signoff sim signoff/dac_array.toml wiring --corner tt` on the
layout of commit 24bd96a, with the cell branch's sizes; the figures are the
same at every corner, since the extraction is one C-only netlist).

| Row | Budget | Drawn |
|---|---|---|
| inner net against its device load | at most 0.333 | 1.74, 285 of 589 nets over |
| switch gate against its fingers | at most 0.333 | 0.37 at weight 1, 0.20 to 0.23 at the other weights |

## Flop nets

The nets over their third are those of the flops and their outputs. m, s,
QCN, QC and WCKB carry 1.7 to 5.3 fF against 1.0 to 4.9 fF of gates and
junctions, QA to QBN 4.4 to 6.1 fF against 8.5 fF now that the multiplexers
are larger, and t of flops B and C is at 0.34 to 0.35. The devices are near
minimum, so a third of their load is about 1 to 1.6 fF, roughly what a
standard cell's flop puts on its inner nets. Our flop rows place one device
every 1.2 µm so that the li1 and metal2 drops clear each other, which makes
each flop about 14 µm wide, and a net crosses several microns of metal1 track
plus metal2 drops that couple to their neighbours. The nets with heavy gates
meet or nearly meet (mb at 0.25 to 0.28 and t at 0.31 to 0.35, on the 2 µm
keeper gates), and so do the multiplexer stack nodes (0.05 to 0.09) and XP
and XN (0.21).

Three steps brought these nets down. Mirroring the capture flop, so that QC
leaves it above the retiming flops' inputs, took QC from 9.95 fF to 5.7 fF
(commit a597bae). Narrowing the channel tracks and the long metal2 drops to
0.2 µm between their via pads took about 8% off every flop net (commit
3fd6702). Giving each chain its own pad height and a 0.33 µm neck from the
2 µm keeper gates to their pads took t from 6.0 to 5.5 fF (commit eeb8bea).
The nets over their third went from 304 to 266 with the earlier cell sizes,
and are 285 with the cell branch's sizes. A tighter row, 0.45 µm from contact
to gate instead of 0.6 µm, was tried and dropped: the closer drops raised the
worst ratio from 1.74 to 2.15 and broke metal1 spacing. A flop drawn at
standard-cell density, with a shared gate poly for each complementary pair
and li1 for its inner nets, is the fix we expect to meet the third; it was not
tried.

## Weight-1 switch gate

A weight-1 switch gate carries 0.60 fF against 0.55 fF allowed for its one
finger. Most of it is the li1 strap from the n slice's drain to the p slice's
drain, over the isolated substrate (0.25 fF to VSSL) and the n-well (0.14 fF to
VDDL). Narrowing the slice rows' source lines to their contact row (commit
a43278b) took it from 0.65 fF; the strap itself cannot be shorter than the two
slice rows and the channel between them.
