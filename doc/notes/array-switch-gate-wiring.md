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

Five changes bring it down. The multiplexers and the drivers' slices now fill
the logic rows nearest the stack. Every weight's switch pair is centred on the
column's middle, and the SP path's devices (multiplexer MP, driver XDP) are
drawn as the mirror image of the SN path's (MN, XDN) about that line. SP and
SN turn on metal2 just under the logic into two neighbouring metal3 columns on
the line. VCAS is taken at both ends of the M2 bar. The tracks of the two
paths (SP, x, YP, dummy, f, f2, QA, QBN and their SN side counterparts) are
ordered as a mirror about SN and SP, and the nets that span rows take columns
mirrored about the line, LO and LOB too.

| Wiring (fF) | B0 | B1 | B2 | B3 | unary |
|---|---|---|---|---|---|
| SP | 12.6 | 15.3 | 20.5 | 30.9 | 59.4 |
| SN | 12.8 | 15.7 | 21.3 | 32.5 | 61.6 |
| per slice | 13 | 7.7 | 5.2 | 3.9 | 3.8 |

These come from `python3 -m nahanni.wiring` on the netlist that `signoff run
signoff/dac_array.toml --only drc,lvs,pex` extracted at the mirrored
placement.

The wiring per slice of the small binary cells is still two to three times
the unary cell's, which is a part of every driver that does not scale with the
weight. Whether that moves the crossing by more than the 3 ps the cells are
held to has not been simulated. The cell testbench with these capacitors on
SP and SN would show it.

What is left between the two paths of a unary cell:

| Net pair | SP side (fF) | SN side (fF) | Interleaved placement (fF) |
|---|---|---|---|
| SP, SN | 59.4 | 61.6 | 71.3, 69.2 |
| YP, YN | 22.1 | 22.8 | 38.1, 31.6 |
| driver buffer output x | 58.5 | 64.2 | 73.4, 67.3 |

The buffer outputs still differ by 10%, almost all of it in their coupling to
the footer node f of their own driver (5 fF on the SP side, 9 fF on the SN
side), which we have not traced yet.
