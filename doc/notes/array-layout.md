# Drawn cell array

The array is drawn by `layout/dac_array.py` (`make layout`), which writes Magic
cells and `build/layout/dac_array.gds`. It reads the cell netlist that `make
netlist` writes, so the logic follows the schematic, and it stops if the drawn
current stack no longer matches the size table at the top of the script.
`make layout-plot` draws `doc/plots/dac_array_layout.png`.

![dac_array](../plots/dac_array_layout.png)

## Floorplan

The 255 unit current sources (M1, one 3 µm finger at L = 2) sit in a 16 by
16 grid with a ring of dummies, 18 by 18 places at 3.6 µm by 10.2 µm. The
nineteen cell columns stand side by side above it, 42 µm each, in the row
order below. The grid is centred under the row, and each cell's NS node is
carried from its units to its column over a fan of metal2 tracks.

Each column holds, from the bottom up: a substrate tap on VSS, the cascode M2
(wt fingers of 3 µm at L = 0.5), the switch pair M3P and M3N side by side,
the output cascodes M4P and M4N above them, a band of buses, and the cell's
logic over an isolated substrate (81/53) on VSSL. The four stack levels share
their metal1 straps, so COM, DP and DN are only a few microns long.

The logic is placed from the cell netlist in rows of one device type, each
device on its own diffusion with a substrate tap every 10 µm. Every net of a
row gets its own metal2 track in the channel above the row, and every net
that spans rows gets its own metal3 column, so the wiring is correct by
construction. The switch drivers fill the rows next to the stack, and every
LO, LOB and WCK track and column lies between supply tracks or empty slots.

M2 is drawn in the column, not above its M1 in the grid. The schematic joins
the NS nodes of a cell's units, so a unit stack of M1 and M2 would still need
NS and COM both carried back from every unit. With M2 by the switches only NS
travels, and the switch common node stays small.

| Bus (metal4) | Width (µm) | Where |
|---|---|---|
| VSS | 1.2 | column bottom, joined to the grid's straps |
| VDD | 1.0 | band, M4 gates |
| OUTP, OUTN | 4.0 each | band, between VDD and VCAS at 1 µm spacing |
| VCAS | 1.0 | band, M2 gates from both ends of each bar |
| VSSL, WCK, VDDL, LO, VSSL, LOB, VDDL | 2, 1, 2, 1, 2, 1, 2 | above the logic, every clock between two supplies |

Every port is labelled on its bus at the middle of the row, which is where
LO, LOB and WCK are fed. VB is labelled on the metal3 bar under the grid, and
T1 to T15 and B0 to B3 on the top end of each column's data line.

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

The C-only extraction carries 25.5 pF of wiring in all (`signoff run
signoff/dac_array.toml --only drc,lvs,pex`, per net from `python3 -m
nahanni.wiring build/signoff/dac_array/netlists/dac_array.spice`).

| Net | Wiring (fF) | Estimate in the wire loads |
|---|---|---|
| OUTP, OUTN | 229, 242 | 150 |
| LO, LOB | 697, 715 | 100 |
| WCK | 462 | 100 |
| VB, VCAS | 439, 361 | 200 |
| T1 (data line inside the array) | 18 | 20 |
| COM of a unary cell | 11 | |
| NS of the unary cells | 111 to 158 | |

LO and LOB carry seven times the estimate, mostly to the supply tracks and
buses that shield them from the flop nodes, so the LO driver's last stage
sees about 0.7 pF more than it was sized for. Note that the whole-circuit
decks still add the estimated loads on top of the extracted array. The
schematic leakage bench with these loads on LO, LOB and WCK gives the same
carrier, so the driver copes with them. The wiring inside the cells is what
matters (notes on the carrier leakage of the extracted array and on cell
logic too weak for its drawn wiring).

## Checks

DRC (Magic's full rules and the kit's KLayout deck) and LVS pass in
`signoff run signoff/dac_array.toml --only drc,lvs`. Every device size of
the extracted netlist (0.42/0.15, 0.42/2, 0.42/12, 1/0.15, 1.8/0.15, 3/0.5,
3/2 nfet and 0.42/0.15, 0.42/2, 0.84/0.15 pfet) runs in a plain ngspice
operating point with the model check on.
