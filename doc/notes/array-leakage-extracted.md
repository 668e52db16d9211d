# Carrier leakage of the extracted array

The array_leakage row runs the leakage bench on the whole circuit with the
extracted array (C only) and the other blocks as schematics. At tt without
mismatch it gave −34.5 dBc against −40 dBc (`signoff sim
signoff/dac_array.toml leakage --corner tt`, layout of commit 03f73ad,
28 minutes of wall time on a shared machine). The same bench on the schematic
(`signoff sim signoff/nahanni.toml leakage --corner tt --samples 0`) gives
−48.8 dBc, one LSB as the mixing DAC should at code 128.

| Run at tt, no mismatch | Carrier at code 128 (µV) | Full scale (mV) | carrier_dbc |
|---|---|---|---|
| schematic with estimated wire loads | 968 | 266.8 | −48.8 |
| extracted array, first drawn order | 4909 | 261.1 | −34.5 |

The layout adds about 4.7 LSB of carrier. The choke currents at t = 0 are
2.30 and 2.32 mA in the extracted run, so the start is right. The most likely
cause is the wiring difference between the SP and SN paths of every cell (see
the note on switch gate wiring), because a path that is heavier on one side
moves the switch edges with D, and that carrier adds over all 255 units at
code 128. The extra LO load (0.7 pF per line against 0.1 pF estimated) and
the binary cells' switch gate wiring, which does not scale with weight, may
add to it. None of these has been separated by a run yet. The cell testbench
with the extracted capacitances of one cell on its nets would tell which.

Two more placements were tried to remove the difference between the SP and
SN paths. Centring every switch pair on one line with the path nets in
mirrored columns ran out of memory on the shared machine before it finished.
Drawing the SP path's multiplexer and driver as the mirror image of the SN
path's brought YP and YN to 22.1 and 22.8 fF, but it put the multiplexers'
LO and LOB gates into long mirrored rows and raised LO to 1.16 pF. That run
(layout of commit 42cfce8) gave −23.0 dBc with 224 mV of full scale, far
worse, so the script went back to the interleaved placement of the first run.

| Run at tt, no mismatch | Carrier at code 128 (µV) | Full scale (mV) | carrier_dbc |
|---|---|---|---|
| extracted array, mirrored paths, LO at 1.16 pF | 15901 | 224.1 | −23.0 |
