# The circuit's own two-tone IM3 is -52.6 dBc

The two-tone codes are quantized to 8 bits, and that alone puts a product at
-48.8 dBc beside each tone, so im3_dbc cannot tell how much the circuit adds.
The twotone bench now also prints im3_circuit_dbc. The 32 codes of the record
are played on an ideal mixing DAC (each word's carrier amplitude 2*code - 255,
held for one word), and their sidebands are scaled to the measured tones and
taken off the measured spectrum at the two product bins. What is left, the
larger product against the smaller tone, is the circuit's own IM3.

The scale is complex and may tilt across the band. The lower tone gives the
gain at the lower product and the upper tone at the upper one, each times the
upper-to-lower gain ratio (or its inverse). That follows a pure delay exactly
and the balun's tilt closely. In the run below the tones differ by 0.3 dB and
19 degrees, which fits a lag of about 3.4 ns from D to the load. With one flat
gain for each side the two products would read -58.4 and -49.1 dBc instead.
A copy of the floor bench with the die's exact current carrying the quantized
codes, through the same board, reads -79.9 dBc, which is the method's floor
with this balun and the present settling time.

## Result at tt

`signoff sim signoff/nahanni.toml twotone --corner tt` on commit f9900ab, the
transistor-level schematic with estimated wire loads:

| Figure | Lower side | Upper side |
|---|---|---|
| Measured product (dBc) | -46.8 | -48.3 |
| Ideal quantized product, scaled (dBc) | -48.2 | -49.1 |
| Left once it is taken off (dBc) | -52.6 | -52.6 |
| Phase of what is left against the ideal product (deg) | -89 | -100 |

im3_circuit_dbc is -52.6 dBc against a budget of -64 dBc, so the row misses
by 11.4 dB.

## Cause

What is left is in quadrature with the stimulus's product on both sides, so
it comes from a code-dependent phase, not from compression. The binary cells'
early switching (cell binary skew note) is such a phase. The binary part of
each code then carries a quadrature carrier of 2*pi*fc*skew times its
weight, and by hand that gives -48.3 dBc at 43 ps of skew and -52.6 dBc at
about 27 ps.

## Fix

Not made here. The equal-timing rule for the cells (every weight's SP/SN
crossing within 3 ps of the unary cell's) brings this term to about -71 dBc by
the same hand count. The row stays missed until the cells meet it.
