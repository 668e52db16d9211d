# Binary cells late on their drawn switch gate wiring

Once the drawn switch gates swung fully (note on cell logic too weak for its
drawn wiring), the binary cells still switched late. The cell testbench with
the extracted capacitors on its array (footers at L = 4) put the weight-8 cell
76 ps and the weight-4 cell 126 ps behind the unary cell at tt. Its figures
for weights 2 and 1 (2.8 and 2.9 ns) pair edges of different LO periods and
say only that those cells were later still. At code 128 the binary cells carry
15 units, so 100 ps of lag alone is about 4 LSB of quadrature carrier.

The cause is the wiring per slice. Each switch gate is pulled down by one
footer-limited slice per unit of weight, so its fall rate goes with the load
per slice. The wiring of a switch gate does not shrink with the weight. In the
drawn array B0's SP carried 13.7 fF for its one slice and the unary SP 79.5 fF
for sixteen.

The third attempt gave each binary cell more slices on its switch gate than
its weight and leave the rest of the 17 on the dummy node. The count is a
parameter of the switch driver (`slices`), set per cell in dac_array and in
the held cells of the cell testbench. Every extra slice brings 5 to 10 fF of
wiring of its own, so B2, B1 and B0 took a second extra slice after the first
step (one each) left them heavy.

| Cell | Weight | Slices | SP wiring (fF) | Load per slice with the switch gates (fF) |
|---|---|---|---|---|
| T1 to T15 | 16 | 16 | 79.5 | 8.1 |
| B3 | 8 | 9 | 50.0 | 8.3 |
| B2 | 4 | 6 | 38.6 | 8.5 |
| B1 | 2 | 4 | 28.9 | 8.8 |
| B0 | 1 | 3 | 23.9 | 9.0 |

The switch gate is counted at 3.1 fF per finger, estimated from its 1.8/0.15
µm area and overlap. On the schematic with the extracted capacitors the
carrier at code 128 went from -35.5 dBc to -37.3 dBc with one extra slice per
binary cell and to -37.9 dBc with the counts above (tt, no mismatch). The
extra slices closed only part of the gap, though. The cell testbench with the
third attempt's extracted capacitors still put the binary cells 46 ps (weight
8) to 122 ps (weight 1) behind the unary cell at tt. Their footer nodes also
carry more wiring per slice than the unary cell's (B0 18.4 fF for three
slices, the unary cell 73.5 fF for sixteen).

The schematic has none of this wiring, so there the binary cells had more
drive per switch finger than the unary cell and switched 3 to 17 ps early at
tt and 5 to 29 ps early at ss_cold. The extra slices were taken back with the
rest of the third attempt. The schematic testbenches can only judge such a
cell once they carry its wiring.
