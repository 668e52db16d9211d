# Nahanni-TX datasheet

Nahanni-TX is an 8-bit mixing RF DAC for SKY130 that drives a 403 MHz carrier,
modulated by an 8-bit amplitude code at 201.5 MHz, into a lattice balun and a
50 ohm load. All figures on this page come from ngspice runs of the
transistor-level schematic with estimated wire loads. No layout has been
drawn yet, so no figure is from an extracted netlist.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDD, VSS | supply | core | bias blocks and current cells, 1.62 to 1.98 V |
| VDDL, VSSL | supply | LO | LO driver and the cells' retiming logic, same voltage as VDD |
| IREF | input | core | 72 uA reference current into the die |
| LO_IN | input | LO | 403 MHz square wave, 0 to VDDL |
| CLK | input | LO | 201.5 MHz word clock, 0 to VDDL, rising on an LO_IN falling edge; shared with the logic |
| T1..T15 | input | LO | thermometer bits from the logic, one per unary cell |
| B0..B3 | input | LO | binary bits from the logic |
| OUTP, OUTN | output | core | open-drain current outputs, choke-fed from the board at VDD |

The logic (`nahanni_logic`) takes code[7:0] on a CLK edge and drives T1..T15
and B0..B3 after the next one. Its outputs must be stable from 3.8 to 4.5 ns
after the edge that launches them. Reset loads code 128.

## Operation

Each cell of weight w carries w units of 18 uA. Its data bit is taken by a
capture flip-flop on the falling edge of WCK, the word clock that the LO
driver makes by sampling CLK on the LO rising edge, and is then retimed by
two static flip-flops, one on each LO edge. A transmission-gate multiplexer
gives SP = LO ? QA : not QB. With D = 1 the cell's current flows to OUTP while
LO is high and to OUTN while LO is low, and with D = 0 the other way round,
so the carrier at the load goes as 2 code - 255. Code 128 leaves one LSB of
carrier, and code 255 gives full scale.

CLK must rise on an LO_IN falling edge. WCK then falls on the LO rising edge
3.7 ns after the CLK edge, and the capture flop takes the word 4.1 to 4.4 ns
after CLK across the corners (cell block bench). A word reaches the switches
6.2 ns plus the LO driver's delay after its CLK edge.

## Performance

The table below is from `signoff run` in CI on a clean clone of commit
98ede28, before the capture flop, the sliced switch drivers and the drawn
array. The README's results table gives the figures of the present design.
The table is from the schematic with estimated wire loads. The corners are tt (1.8 V, 27 C),
ss_cold (1.62 V, -20 C) and ff_hot (1.98 V, 85 C).

| Parameter | Condition | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| Full-scale output power | code 255, 50 ohm through the balun | -1.55 | -1.75 | -1.41 | dBm |
| Two-tone IM3 | tones at fc plus and minus fs/32, each at a quarter of full scale | -46.9 | -44.0 | -48.3 | dBc |
| Tone level | against the same run's full-scale carrier | -12.05 | -12.04 | -12.06 | dBFS |
| Supply power | two-tone, VDD and VDDL, including the output current | 13.6 | 11.4 | 16.1 | mW |
| Carrier at code 128 | worst of 8 mismatch samples | -43.6 | -39.0 | -44.8 | dBc |
| LO edge at the cells | 10 to 90% | 34 | 42 | 31 | ps |
| LO/LOB crossing skew | at the cells | 0.4 | 1.8 | 1.1 | ps |
| Switch common-node dip | unary cell, full scale | 95 | 68 | 110 | mV |

The supply power at ss_cold and ff_hot and the LO and common-node figures come
from the same benches at those corners, which print them beside their rows.
The limits of the specification, and the rows still open, are in the README.

## Plots

![Two-tone spectrum at tt](plots/twotone_spectrum.png)

The two-tone spectrum at the 50 ohm load (tt, tones at the carrier plus and
minus fs/32, each at a quarter of full scale), relative to the full-scale
carrier of the same run. This one is drawn by `python3 -m nahanni.plot` from
the twotone run at tt of the CI run on commit 98ede28, and `make` redraws it
from a fresh twotone run.
