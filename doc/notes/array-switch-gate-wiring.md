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

Three changes bring it down. The drivers' slices now fill the logic rows
nearest the stack, P and N slices of both drivers interleaved. SP and SN turn
on metal2 just under the logic into two neighbouring metal3 columns at the
middle of the switch pair, so their paths are mirror images. VCAS is taken
at both ends of the M2 bar and the channel tracks are ordered as a mirror
about SN and SP, so both lines have the same neighbours.

| Wiring (fF) | B0 | B1 | B2 | B3 | unary |
|---|---|---|---|---|---|
| SP | 11.9 | 16.2 | 24.4 | 39.5 | 71.3 |
| SN | 12.3 | 16.1 | 23.8 | 37.8 | 69.2 |
| per slice | 12 | 8.1 | 6.0 | 4.8 | 4.4 |

These come from `python3 -m nahanni.wiring` on the netlist that `signoff run
signoff/dac_array.toml --only drc,lvs,pex` extracted from the merged revised
cell.

SP and SN now differ by 3% in the unary cells. The wiring per slice of the
small binary cells is still two to three times the unary cell's, which is a
part of every driver that does not scale with the weight. Whether that moves
the crossing by more than the 3 ps the cells are held to has not been
simulated. The cell testbench with these capacitors on SP and SN would show it.
