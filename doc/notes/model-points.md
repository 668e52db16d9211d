# Model points read at the load did not settle

The first model deck held each of the codes 191, 255, 64 and 0 for eight
words (16 LO periods) and read the carrier at the 50 ohm load. The fit moved
with the hold time. Taking the four-period record at a fixed time after each
code step, the fitted compression at full scale went from -0.71% (2.5 ns) to
+0.37% (15 ns) and back to +0.15% (25 ns), and the model's four-tone ACPR
from -48.7 dB to -68.9 dB. The cause is the board. The load voltage still
moves by 2e-3 of its step 20 ns after it, while the fixture bench's 1%
settling of 2.5 ns covers only the fast part of the balun's response. The
steps between the model points are 64 to 191 codes, and a settling error of
1e-3 that differs between the N/4 and N/2 points already moves alpha3 by
a fifth.

The die's own output current into the board settles much faster, because the
cells are current sources and the board's memory sits after them. We now read
the carrier of the differential current at the die's output pins (a 0 V
source between each pin and the board). The board is linear, so it only
scales and turns the carrier by one complex factor, which the fit does not
see.

| Record starts after the step | 2.5 ns | 5 ns | 7.5 ns | 10 ns | 15 ns | 20 ns |
|---|---|---|---|---|---|---|
| load voltage, compression at full scale (%) | -0.71 | -0.29 | 0.01 | 0.23 | 0.37 | 0.29 |
| load voltage, model ACPR (dB) | -48.7 | -50.9 | -53.0 | -55.0 | -59.0 | -63.7 |
| die current, compression at full scale (%) | -0.14 | -0.15 | -0.13 | -0.12 | -0.08 | -0.05 |
| die current, model ACPR (dB) | -68.2 | -69.0 | -70.8 | -71.2 | -73.4 | -76.5 |
| die current, model IM3 on the twotone codes (dBc) | -48.57 | -48.57 | -48.61 | -48.62 | -48.67 | -48.72 |

These come from one run at tt of the first deck with 8-word holds, with both
the load voltage and the pin currents saved (ngspice on the composed deck of
`signoff sim signoff/nahanni.toml model --corner tt`, post-processed with
nahanni.model). The current's figures still drift by a few hundredths of a
percent, which is the bias lines and the on-die supply moving by a few mV
between codes. The model bench now holds each code for four words and reads
the current over the last four LO periods of the hold, about 10 ns after the
step. The model's IM3 then sits within 0.1 dB of its settled value and its
ACPR within a few dB, far below the -28 dB limit.
