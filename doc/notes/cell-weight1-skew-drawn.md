# Weight-1 cell late on its drawn switch gate

With the wire loads written from the tile's extraction (commit 2f06430 of the
tile), the cell testbench meets every rule at tt, ss_cold and ff_hot except
the weight-1 skew, which passes the 3 ps rule at ss_cold and ff_hot:

| Run | Corner | Wiring scale | skew_w8 | skew_w4 | skew_w2 | skew_w1 (ps) |
|---|---|---|---|---|---|---|
| cell_tt_x1 | tt | 1 | -0.12 | -0.06 | 0.20 | 2.66 |
| cell_ss_cold_x1 | ss_cold | 1 | 0.56 | 0.96 | 1.45 | 4.30 |
| cell_ff_hot_x1 | ff_hot | 1 | -0.23 | -0.15 | 0.35 | 3.38 |
| cell_ss_cold_x2 | ss_cold | 2 | 0.62 | 1.20 | 2.17 | 7.56 |
| cell_ff_hot_x2 | ff_hot | 2 | -0.09 | 0.28 | 1.08 | 6.89 |

Each run is `signoff sim signoff/nahanni.toml cell --corner X --at
cell_wire_scale=S` on commit b083b6f. With the floorplan estimate, which gave
every weight 0.55 fF of switch gate wiring per finger, the worst skew was 1.25
ps at ss_cold (design note on the cell that drives its own wiring).

## Cause

The slices of a tile share their drains in pairs, and each shared drain is
one li1 strap down to the switch gate bar. A unary tile has eight straps for
sixteen fingers, 5.25 fF in all or 0.33 fF a finger, while the weight-1
tile's one slice has a strap of its own, 0.58 fF. Its slice therefore drives
about a tenth more load than a unary slice, and both of its switch gate
edges come late by the same fraction. Weights 2 to 8 carry 0.34 to 0.38 fF a
finger and stay within 2.2 ps even with the wiring doubled.

The carrier that this costs is small. A weight-1 cell 4.3 ps late puts
ω·Δt = 0.011 LSB of quadrature carrier at code 128, against about 0.2 LSB that
the leakage budget allows for skew, and the extracted array reads -46.3,
-49.4 and -48.7 dBc at tt, ss_cold and ff_hot.

## What was not done

The strap cannot get shorter (note on the tile's wiring budget), and giving
every unary slice a strap of its own would put every switch gate over its
wiring budget. Sizing the weight-1 slice a tenth wider would need a step in
the slice row's diffusion, which the tile does not draw yet. This is the first
recorded attempt with the drawn wiring, and the row stays in
`signoff/pending` as `cell_skew_w1_drawn`.

## On the commutation instant

The cell testbench now reads the skew on the instant the switch currents
are equal, not on the SP/SN crossing. On that measure the weight-1 cell is
8.12, 10.79 and 6.00 ps late at tt, ss_cold and ff_hot on commit d46a82b, and
5.45, 10.04 and 4.18 ps late with the wider multiplexers of commit f82c4bc
(design note on cell timing under mismatch).
