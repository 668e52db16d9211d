# Drawn cell array

The array is drawn by `layout/dac_array.py` (`make layout`), which writes Magic
cells and `build/layout/dac_array.gds`. Every device is put at coordinates the
script chooses for it by name. The script reads the cell netlist that `make
netlist` writes only for the sizes (W, L, nf, m), computes every pitch and
spacing from them, and stops if a netlist device is not drawn or a drawn one is
missing. Note that the two halves of the stack must keep equal finger lengths
for M3 and M4, whose drain contacts line up. `make layout-plot` draws `doc/plots/dac_array_layout.png`.

![dac_array](../plots/dac_array_layout.png)

## Floorplan

The 255 unit current sources (M1, one 3 µm finger at L = 2) sit in a 16 by
16 grid with a ring of dummies, 18 by 18 places at 3.6 µm by 10.2 µm. The
nineteen cell tiles stand side by side above it, 18.8 µm wide and 45.8 µm
tall, in the row order below. The grid is centred under the row, and each
cell's NS node is carried from its units to the middle of its tile over a fan
of metal2 tracks. Where a tile's NS riser would stand over another cell's
grid bus, its fan track is put two tracks above that bus's track, so the two
metal3 lines never meet. The array covers 362.9 µm by 243.4 µm, 88,339 µm²,
against 338,410 µm² for the first drawn array.

## The tile

A tile is the same for every weight except for the number of switch fingers
and which driver slices drive them. From the bottom up:

1. A substrate tap on VSS under the VSS bus.
2. The cascode M2 (wt fingers of 3 µm at L = 0.5), centred, with its NS strap
   and the VCAS bar below it and the COM strap above.
3. The output strap of each half (OUTP on the left, OUTN on the right) and the
   VDD bar, which runs through both halves and is contacted once in the
   middle, under the output cascodes M4P and M4N.
4. The DP and DN straps and a second COM strap, joined to the first one by two
   metal2 links beside the middle.
5. The switches M3P and M3N, wt fingers each, whose poly runs straight up into
   the switch gate bars SP and SN.
6. The driver slices, over an isolated substrate (81/53) on VSSL: 17 n slices,
   the IN bar, 17 p slices in the n-well, the dummy bar and the dummy switch
   fingers M3L.
7. Three logic groups on VSSL and VDDL rails: the two multiplexers side by
   side, the retiming flops B and A side by side, and the capture flop with
   the WCK inverter.
8. The WCK, LO and LOB buses.

The left half (P) is the mirror image of the right half (N), so SP and SN,
XP and XN, DP and DN see the same wiring.

**Slices.** Slice k of a driver stands directly above switch finger k, at the
same 0.49 µm pitch. Neighbouring slices share their drain, and every drain
column is one li1 strap from the n drain through the channel to the p drain.
The straps of the first wt slices go down onto the switch gate bar, those of
the others up onto the dummy bar of the M3L fingers above them. A weight-16
tile has sixteen switch fingers and one dummy finger a side, a weight-1 tile
one switch finger and sixteen dummies. The slice row starts on a source when
the weight is even and on a drain when it is odd, so no drain is shared by a
switch slice and a dummy slice. The sources of each row are joined by a
metal1 line along the contact row, no wider than the contacts, and by the
taps in the middle of the tile. XP and XN reach the IN bar through a poly
contact between two slices in the middle of each row.
The n and p slice rows stand 0.7 µm apart with the IN bar between them,
and its contact has a flat li1 pad (0.33 by 0.17 µm), which keeps the drain
straps short.

**Multiplexers.** The multiplexer group is an n row and a p row of devices
on shared diffusion, in an order written in the script for each device. Neighbours
share a contact where their nets meet, and the diffusion is broken elsewhere.
Where two neighbours differ in width, as in the multiplexer stacks (2.52 µm
outer and 1.68 µm inner devices), the diffusion steps to the wider one inside
the shared contact, 0.1 µm clear of the narrower gate. A stack node that only
joins the two devices beside it (na, nb, pa, pb) is drawn without a contact. The rows face each other across a channel of
metal1 tracks. The bottom row reaches the tracks in li1 and the top row in
metal2, so the drops of the two rows never meet whatever their order. Tracks
are packed from the left, and a track spans only the pins of its net. The
nets that leave the group (QA, QAN, QB, QBN, XP, XN, LO and LOB) take the
lowest tracks and a metal3 column each, placed where no metal2 drop passes.
Supply contacts go out to the rails. Each multiplexer takes one input from
each retiming flop, and the inputs are ordered so that QBN and QB enter on
the left, where flop B's outputs come down, and QA and QAN on the right.

**Flops.** The three flops and the WCK inverter are drawn at standard-cell
density, in two groups that share a rail: the retiming flops above the
multiplexers and the capture flop above them. A group is an n row and a p row
1.53 µm apart. Each complementary pair stands on one vertical poly gate where
it shares its gate (MF, MI, MK, MQ, MO, MR and the WCK inverter), and the
transmission gates MT and MS and the keeper clocks MG and MH have a short gate
from each row. Devices share their diffusion in signal order (D, MT, m, MG,
MF, VSSL, MI, mb, MS, s, MH, MK, VSSL, MQ, t, then Q, MR, VSSL, MO, QN after a
break), so every inner net except the outputs is one contact. Each keeper
clock is stacked on its keeper inverter on 0.34 µm of diffusion with no
contact, which leaves room for both gates' pads on lane L. The gap holds three
pad lanes, L beside the n row, U beside the p row and M between them, which
carry the gate pads and the inner nets in li1:

| Net | Route |
|---|---|
| m | li1 on lane M from its contact over MG and MF to the pad of MI |
| mb | li1 on lane L from the pad of MF to its contact |
| s | li1 on lane M to the pad of MQ, then poly on lane M under the t contact to the gate of MR |
| t | li1 on lane L from the pad of MK to its contact, then metal1 over the Q contact to the pad of MO |
| CK, CKB | LOB and WCKB on a metal1 line in the middle of the gap, LO and WCK on a metal2 line over the n row |

Lane M carries no clock pad, so m and s pass the split gates of MG and MH
there. A pad at a short gate keeps its neighbouring contacts 0.265 µm from
the gate, and a contact where the p row steps from 0.84 to 0.42 µm stands
0.2 µm from both gates, which holds the 0.25 µm diffusion overhang of the
wider gate. Flops A and B stand mirrored on one diffusion and share their D
contact in the middle of the tile. The capture flop is mirrored above it with
its Q contact on the same column, and QC runs straight up from one to the
other in li1 through a gap in the tap strip of the rail between them (its
metal1 runs on). The capture flop's D contact then lies over the retiming
flops' Q contacts, so their output inverters stand 1.6 µm further out, where
the columns of QA, QAN, QB and QBN find room clear of the clock pads. The
capture flop's inverter stands beside its D contact, so WCKB reaches the
clock gates on the metal1 line in the gap. QA, QAN, QB and QBN leave the
retiming flops on a metal2 jog over the p row at one of two heights and drop
to the multiplexer tracks on their metal3 columns. D comes down its column
onto the capture flop's D contact, and WCK, LO and LOB come down theirs onto
the clock lines of the group.

Only the supplies, LO, LOB, WCK, the data line, VB, VCAS, NS, OUTP and OUTN
cross a tile's edge: on the buses in the table below, on the data column at
the top and on the NS riser at the bottom.

| Bus (metal4) | Width (µm) | Where in the tile |
|---|---|---|
| VSS | 1.2 | bottom, joined to the grid's straps |
| VCAS | 0.9 | over the VCAS bar, contacted at both ends of the bar |
| OUTP, VDD, OUTN | 1.5, 0.8, 1.5 | over the M2 and M4 rows |
| VSSL, VDDL | 0.6 each | over the slice rows and over every logic rail, joined by a metal3 line at each tile edge |
| WCK, LO, LOB | 0.8 each | above the logic |

Every port is labelled on its bus at the middle of the row, which is where
LO, LOB and WCK are fed. VB is labelled on the metal3 bar under the grid, and
T1 to T15 and B0 to B3 on the top end of each tile's data column.

## Grid assignment

The binary units take the central 4 by 4 block (B3 on its corners and
centre, B2 and B1 on a pinwheel around it, B0 and the spare dummy facing each
other). Every unary cell takes four mirror quadruples (u, v), (−u, v),
(u, −v), (−u, −v) of the remaining places, so odd-order gradients and the
u·v term cancel inside each cell. The quadruples are swapped between cells
until their second moments agree (`nahanni/floorplan.py`, fixed seed).

The residual current error, in LSB for a gradient that moves one unit's
current by a fraction ε at the grid edge, from `python3 -m nahanni.floorplan`:

| Gradient | Code 128 | Worst two-tone code | Worst of all codes |
|---|---|---|---|
| linear in u | 0.067 ε | 0.099 ε | 0.133 ε |
| linear in v | 0.20 ε | 0.30 ε | 0.40 ε |
| u·v | 0.013 ε | 0.046 ε | 0.053 ε |
| u² | 6.5 ε | 6.5 ε | 11.1 ε |
| v² | 3.9 ε | 7.6 ε | 10.7 ε |

The linear terms come from B0 and the spare, which cannot be mirrored. The
quadratic terms are large because the binary units see the bottom of a bowl
and the unary units its average, so a 1% bowl gives up to 0.1 LSB. The
spread of the unary cells among themselves is much smaller.

## Row order

LO, LOB and WCK run along the top of the row from its middle, so arrival
grows toward both ends. The order was searched (pair swaps from twelve random
starts, fixed seed) against a linear gradient and against the centre-fed
profile d(x) = x(2 − x) of a uniform line, where x is the distance from the
middle over the half length. It weighs code 128 four times and the worst of
the two-tone codes once.

`B2 T13 T10 T7 T3 T4 T5 T12 T15 B3 T2 T8 T11 T9 T6 T1 B1 T14 B0`

The quadrature carrier it leaves, in LSB per unit of end delay (multiply by
ω·Δt, where Δt is the arrival at the far end against the middle):

| Profile | Code 128, chosen | Worst two-tone code, chosen | Code 128, T1 to T15 then B3 to B0 |
|---|---|---|---|
| linear | −0.28 | 16.6 | −114 |
| centre-fed | −0.25 | 12.2 | 40 |

For example, 4.4 ps at the ends of the centre-fed line, which is about the
Elmore delay of half the LO bus (19 Ω of metal4 and 0.46 pF), gives 0.003 LSB
at code 128 and at most 0.14 LSB at a two-tone code.

## Wiring

The figures below come from the C-only extraction of `signoff run
signoff/dac_array.toml --only drc,lvs,pex` on the layout of commit 2f06430,
read with `python3 -m nahanni.wiring build/signoff/dac_array/netlists/dac_array.spice`
and `python3 -m nahanni.tile_wiring build/signoff/dac_array/netlists/dac_array.spice --table`.
The first drawn array's figures are those of commit 58335af (the note on cell
logic too weak for its drawn wiring). The array carries 4.2 pF of wiring in
all, against 25.5 pF.

| Net | First drawn array (fF) | Tile (fF) |
|---|---|---|
| switch gate SP, SN, weight 16 | 71.3, 69.2 | 5.1, 5.1 |
| switch gate SP, SN, weight 1 | | 0.58, 0.58 |
| multiplexer output (YP, YN then, XP, XN now) | 38.1, 31.6 | 6.3, 6.2 |
| driver input stage output x | 73.4, 67.3 | (gone) |
| driver footer node f | 79.7, 106.0 | (gone) |
| dummy slice node, weight 16 and weight 1 | | 0.6, 5.4 |
| flop inner nets m, mb, s, t | | 1.1 to 2.4 |
| QC, QA, QAN, QB, QBN | | 1.1, 4.0, 3.3, 3.8, 3.3 |
| QCN, WCKB | | 0.36, 1.8 |
| multiplexer stack nodes na, nb, pa, pb | | 0.2 |
| LO, LOB | 697, 715 | 235, 216 |
| WCK | 462 | 122 |
| OUTP, OUTN | 229, 242 | 120, 122 |
| VB, VCAS | 439, 361 | 439, 161 |
| data line inside the array | 18 | 1.6 to 1.7 |
| COM, weight 16 and weight 1 | 11 | 15.6, 2.6 |
| NS | 111 to 158 | 37 to 139 |

The multiplexers now drive the slices directly, so the old input stage and
footer nodes no longer exist. COM of a unary tile grew from 11 to 15.7 fF,
because its two straps are joined by metal2 over the output cascodes. The
schematic's wire loads of the cell (`spice/cell_wire_loads.spice`) are written
from this extraction by `python3 -m nahanni.cell_wire_loads`, each line the
largest wiring among the instances it stands for.

## Wiring budget

The plan's budget is held by the project rows of `signoff/dac_array.toml`,
which read the bench `wiring` (`python3 -m nahanni.tile_wiring` on the
extraction signoff hands it). The device load of a net is the gates and
junctions on it, from the tt model cards of nfet_01v8 and pfet_01v8: a gate
counts W (L − 2 DLC) EPSROX ε0 / TOXE and both overlaps W (CGSO + CGDO), and a
source or drain CJS A + CJSWS (P − W) + CJSWGS W at 0.9 V of reverse bias, with
A and P as the extraction gives them. A switch gate is held to its fingers at
1.64 fF a finger, the operating-point figure of the plan.

| Row | Budget | Drawn | Status |
|---|---|---|---|
| worst inner logic net (`wiring.inner_max_ff`) | at most 10 fF | 6.35 fF (XP) | met |
| worst inner net against its device load (`wiring.inner_ratio_max`) | at most 0.333 | 0.692 (WCKB) | missed, 247 of 589 inner nets over |
| worst switch gate against its fingers (`wiring.switch_ratio_max`) | at most 0.333 | 0.353 (weight 1) | missed at weight 1 only, 0.20 to 0.23 at the other weights |
| LO, LOB, WCK (`wiring.lo_ff`, `lob_ff`, `wck_ff`) | at most 500 fF each | 235, 216, 122 | met |

The nets that meet their third are the multiplexer stack nodes (0.05 to
0.09), XP and XN (0.21), the dummy nodes (0.11 to 0.18), the flops' mb (0.12)
and t (0.14). Those over it are m (0.43), s (0.34), QC (0.67), QCN (0.49),
WCKB (0.69) and QA to QBN (0.40 to 0.50). The note on the tile's wiring
budget gives the three attempts and the causes of the misses.

## Checks

DRC (Magic's full rules and the kit's KLayout deck) and LVS pass in `signoff
run signoff/dac_array.toml --only drc,lvs,pex` on commit 2f06430, with the
cell sizes of the cell branch (multiplexers at 2.52 and 1.68 µm, slice
pull-ups at 0.64 µm). On a scratch copy with wider and longer flop devices
(T's pull-up at 1.26 µm, F's pull-down at 0.64 µm, Q at L = 0.2, then R's
pull-up at 1.68 µm, the WCK pull-down at 0.84 µm and K at L = 1), DRC and LVS
pass as well. The planted layout fault (`tests/faults/vb_contact_one_end.patch`,
a VB contact at one end of each grid row only) was applied to a copy of the
tree and fails LVS there with six floating VB gates. Note that the extraction
puts 302 µm² of junction area on the source of one dummy finger M3L (drain,
source and body all on VSSL) and 401 µm² on one grid dummy (all on VSS), the
trap named in the project's tool notes, so the merged extraction must not
trust those devices' junctions.
