# Binary cells switch ahead of the unary cells

With the switch pair and the driver's pull-up sliced by weight (see the note
on switch charge), the weight-1 cell crosses 52 ps before the unary cell at
tt, 70 ps at ss_cold and 43 ps at ff_hot in the cell testbench. The pull-down
device is the same in every cell, so its own charge makes a larger first step
on a small binary gate than on a unary one, and with the crossing near 92% of
VDD that step sets the timing. A skew between binary and unary cells becomes
code-dependent error (about -78 dBc of IM3 for 1 ps at the older code phase).

We tried one driver for every cell, with 17 - wt dummy gates on SP and SN
whose channel sits on VSSL. A 1.36 um dummy finger brought the skew to +3.1 ps
at tt, +3.4 ps at ss_cold and +2.4 ps at ff_hot, but the array's VDDL power at
tt rose from 2.29 mW to 2.80 mW, over the 2.5 mW budget, and the leakage
bench at tt without mismatch fell from -49.4 dBc to -43.4 dBc. Every cell
also carries a small carrier that ignores D (about 0.005 units per unit of
weight), which the binary cells' early timing had been cancelling at code 128.
That attempt was taken back, so the tree keeps the sliced driver and its skew.

The skew stays open. The twotone bench at tt gives -46.9 dBc of IM3 with it,
against the quantized stimulus's own -48.8 dBc. Closing it needs the
D-independent carrier removed at its source in the cell first, and then a
driver whose timing does not depend on the weight without the power of
sixteen fingers in every cell.
