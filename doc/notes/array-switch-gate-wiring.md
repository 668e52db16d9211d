# Switch gate wiring in the drawn array

The first drawn column placed the logic in netlist order, with the switch
drivers' slices spread over the rows and the SP and SN lines taken straight up
from the switch gates at the two sides of the pair. Extracted with C only, SP
carried 76 fF of wiring and SN 68 fF in every unary cell. The wiring of the
weight-1 cell was 29 fF on each line, against 3 fF of switch gate. The
drivers are sliced by weight so that every switch gate sees the same load per
slice, and wiring that does not scale with the weight breaks that, so the
binary edges would lag the unary ones. The SP and SN mismatch alone would
shift the crossing of every cell.

Four changes bring it down. The drivers' slices now fill the logic rows
nearest the stack, P and N slices of both drivers interleaved. Every weight's
switch pair is centred on the same line, and SP and SN turn on metal2 just
under the logic into two neighbouring metal3 columns on that line, so their
paths are mirror images. VCAS is taken at both ends of the M2 bar. The tracks
of the SP and SN paths (SP, x, YP, dummy, f, f2, QA, QBN and their SN side
counterparts) are ordered as a mirror about SN and SP, and the nets that span
rows take columns mirrored about the centre line.

| Wiring (fF) | B0 | B1 | B2 | B3 | unary |
|---|---|---|---|---|---|
| SP | 13.4 | 15.4 | 23.3 | 39.9 | 69.3 |
| SN | 13.3 | 15.3 | 23.5 | 40.6 | 71.8 |
| per slice | 13 | 7.7 | 5.8 | 5.0 | 4.4 |

These come from `python3 -m nahanni.wiring` on the netlist that `signoff run
signoff/dac_array.toml --only drc,lvs,pex` extracted from the merged revised
cell.

SP and SN now differ by 4% in the unary cells. The wiring per slice of the
small binary cells is still two to three times the unary cell's, which is a
part of every driver that does not scale with the weight. Whether that moves
the crossing by more than the 3 ps the cells are held to has not been
simulated. The cell testbench with these capacitors on SP and SN would show it.

The rest of each path is not yet symmetric. In a unary cell YP carries
38.9 fF and YN 42.1 fF, the SP driver's buffer output 64.6 fF and the SN
driver's 71.1 fF. The SN side is the heavier one at every stage, so the
switch edges move with D, which is the mechanism of the carrier that ignores
D (see the note on that carrier). The devices of the two paths are
interleaved, not mirrored, and that is where the difference is left. A
placement that puts the SP side's devices as the mirror image of the SN
side's about the centre line would remove it.
