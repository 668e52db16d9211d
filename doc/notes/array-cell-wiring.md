# Cell logic too weak for its drawn wiring

The cell logic was sized on the schematic, where the multiplexer outputs, the
switch drivers' input stage outputs (x) and their footer nodes (f) carry
nothing but device capacitance. The drawn column gives every net of a logic
row its own metal2 track at 0.52 µm pitch and every net that spans rows its
own metal3 column, so such a net picks up tens of femtofarads, mostly to its
neighbours. In the extraction of the layout of commit 58335af (`python3 -m
nahanni.wiring` on the netlist of `signoff run signoff/dac_array.toml --only
drc,lvs,pex`) the unary cell carries:

| Net | SP side (fF) | SN side (fF) | Loads it drives in the schematic |
|---|---|---|---|
| multiplexer output (YP, YN) | 38.1 | 31.6 | one inverter of 0.84/1.26 µm |
| input stage output (x) | 73.4 | 67.3 | 17 pull-up and 17 pull-down slices |
| footer node (f) | 79.7 | 106.0 | junctions only |
| switch gate (SP, SN) | 71.3 | 69.2 | 16 switch fingers |

The binary cells carry about the same on YP, YN and x, because every weight
has the same multiplexers and 17 slices.

## What it did

We put every capacitor of that extraction onto the schematic array and ran the
leakage bench on it (the method is in the note on the carrier leakage of the
extracted array). At ss_cold the multiplexer outputs swung only between 0.1
and 0.75 V through their 0.42 µm pass gates, so the input stages never
switched, both switch gates of every cell ended near 0 V and no full-scale
carrier came out (+21.1 dBc). At tt the switch gates fell only to 0.95 and
1.17 V within a half period, because the 0.42/12 µm footers could not drain
the switch gate and footer node wiring, and the SP/SN crossing came 0.5 to 1.1
ns after the LO edge, against 0.25 ns in the schematic.

## Sizes tried

The second and third recorded attempts sized the logic for its drawn load:

| Device | Original (µm) | Tried (µm) |
|---|---|---|
| steering multiplexer, all four devices | 0.42 | 1.26 |
| retiming flop Q and QN inverters (pfet, nfet) | 0.84, 0.42 | 2.52, 1.26 |
| switch driver input stage (pfet, nfet) | 0.84, 1.26 | 3.36, 5.04 |
| switch driver footers, length | 12 | 4 |

Every new size ran in a plain ngspice operating point with the model check on
at tt, ss and ff. On the schematic with the extracted capacitors the switch
gates then swung from 0.22 to 1.85 V at tt and the full-scale carrier came
back (273 mV at tt, 246 mV at ss_cold). The carrier at code 128 stayed over
the limit, as the notes on binary cells late on their drawn switch gate wiring
and on the carrier leakage of the extracted array explain.

These sizes were taken back, because they cost too much on the schematic and
the drawn row still missed. The schematic cell testbench put the SP/SN
crossing at 0.62 of VDDL at tt instead of 0.90, since the input stage no
longer delayed the falling edge by itself. With the extracted capacitors the
crossing sat at 0.74 to 0.84 of VDDL at tt and 0.73 to 0.81 at ss_cold, still
under the 0.9 that the switch source needs there.

The wiring also has to be charged at every LO edge. With the sizes of the
third attempt (commit fbbb87f), the cell testbench drew 17.9 mW from VDDL for
its array at tt with the extracted capacitors on it, against 6.5 mW on the
schematic. Nearly all of the difference comes from nets that switch at every
LO edge whatever the data, so the two-tone bench would see it too, and added
to the 15.0 mW that the schematic draws there it would exceed the 20 mW row.
We have not run the two-tone bench on the drawn array. Any cell that drives
this wiring will pay for it, so the wiring has to shrink.
