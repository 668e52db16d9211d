# Tile wiring budget missed on the flop nets and the weight-1 switch gate

With the flops drawn at standard-cell density the tile meets the 10 fF cap on
every inner logic net (worst 6.35 fF, XP) and holds LO, LOB and WCK to 235,
216 and 122 fF, but two rows of the budget are still missed after three
recorded attempts (`signoff sim signoff/dac_array.toml wiring --corner tt` on
the layout of commit 2f06430; the figures are the same at every corner, since
the extraction is one C-only netlist).

| Row | Budget | Drawn |
|---|---|---|
| inner net against its device load | at most 0.333 | 0.692 (WCKB), 247 of 589 nets over |
| switch gate against its fingers | at most 0.333 | 0.353 at weight 1, 0.20 to 0.23 at the other weights |

## Attempts

Each attempt was drawn with `make layout`, checked with `signoff run
signoff/dac_array.toml --only drc,lvs,pex` (DRC clean and LVS matching every
time) and read with the wiring bench above.

| Attempt | Commit | Worst inner ratio | Inner nets over | Worst inner net (fF) | Weight-1 switch gate (fF, ratio) |
|---|---|---|---|---|---|
| first: flops on two facing rows with a track channel | 24bd96a | 1.74 (QC) | 285 | 6.53 (XN) | 0.60, 0.37 |
| second: flops and WCK inverter at standard-cell density | c4c7011 | 0.71 (QC, WCKB) | 247 | 6.50 (XN) | 0.60, 0.37 |
| third: necks on the long gates, clock line over the n row, narrower gap, closer slice rows | 2f06430 | 0.692 (WCKB) | 247 | 6.35 (XP) | 0.58, 0.353 |

The second attempt draws each flop as a standard cell. Every complementary
pair stands on one vertical poly, neighbours share diffusion where their
nets meet, and m, mb, s and t run in li1 on two pad lanes in the gap between
the n and p rows. Flops A and B share their D contact in the middle of the
tile, and the capture flop sits above it with its Q on the same column, so
QC is one straight li1 line. This took QC from 5.3 to 1.1 fF, m from 3.8 to
1.3 fF and the tile from 55.4 to 40.4 µm in height.

The third attempt takes m and s down a little further. The 2 µm keeper gates
cross the gap on a 0.33 µm neck, so the li1 links of m and s pass them over
field, and the metal2 clock line moved from the gap to the n row, which let
the gap shrink from 1.65 to 1.38 µm. The nets over their third stayed at 247,
because s sits at 0.337 to 0.341 and m at 0.43. Moving the li1 links 0.05 µm
off their lanes, away from the lips of the keeper gates, with a 0.15 µm poly
link for s, left s at 0.34 and raised the worst ratio to 0.694, so it was
dropped.

## Flop nets

The nets that remain over are the flops' m (0.43) and s (0.34), QC (0.67),
QCN (0.49), WCKB (0.69) and the flop outputs QA to QBN (0.40 to 0.50). The
multiplexer stack nodes, XP and XN, the dummy nodes, mb and t meet.

Sharing the D contact of flops A and B halved the junction on QC, so its
device load fell from 3.1 to 1.6 fF and its third is now 0.53 fF. Its 1.06 fF
is about 0.4 fF of li1 over field (two gaps and the rail it crosses), 0.27 fF
from the LO and LOB lines that cross it in the retiming group and 0.18 fF
from t of the capture flop beside it. QCN carries only its two drains (0.74
fF), so even a bare strap across the gap is over its 0.25 fF.

WCKB joins the inverter's drain to the MT gate on lane U and the MS gate on
lane L, which are 4.3 µm apart because the keeper MF stands between them. The
metal1 line that does this is 1.77 fF, of which 0.8 fF is substrate and 0.35
fF is the WCK gates and their metal2 beside it.

Every short gate that a pair shares carries about 0.17 fF of poly across the
1.38 µm gap, and every strap about the same in li1. That is most of m
(1.14 to 1.16 fF against 0.88 fF allowed) and of s. The gap holds the two pad lanes
and the metal1 clock line between them, and cannot close further while the
clock pairs of the flops are joined there.

QA to QBN come down from the ends of the retiming group to the multiplexer
inputs near the middle, 4.9 µm for QAN and QBN and 8.6 µm for QA and QB, in
metal2 over the p row and a metal3 column. Each multiplexer takes one input
from each flop, so two of the four always cross half the tile. Keeping LO and
LOB 1.5 µm away from the output columns was tried and dropped, because the
column planner then pushed QA and QB across each other and QB got worse.

## Weight-1 switch gate

A weight-1 switch gate carries 0.579 fF against 0.547 fF allowed for its one
finger. It is the li1 strap from the n slice's drain to the p slice's drain
and down to the gate bar, over the isolated substrate (0.23 fF to VSSL) and
the n-well (0.11 fF to VDDL). The third attempt shortened it by bringing the
slice rows 0.7 µm apart (from 0.8 µm) with a flat IN contact pad, and by a
0.27 µm gate bar with the slices 0.05 µm lower. Rows 0.6 µm apart gave
0.569 fF but broke psdm width and li1 spacing at the centre taps. Another
slice order does not help, because only the innermost or the outermost slice
has a drain of its own, and the outermost one would need a gate bar across
all seventeen slices.
