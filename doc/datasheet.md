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
| T1..T15 | input | LO | thermometer bits from the logic, one per unary cell |
| B0..B3 | input | LO | binary bits from the logic |
| OUTP, OUTN | output | core | open-drain current outputs, choke-fed from the board at VDD |

The logic (`nahanni_logic`) takes code[7:0] on CLK and drives T1..T15 and
B0..B3 two CLK edges later. Reset loads code 128.

## Operation

Each cell of weight w carries w units of 18 uA. Its data bit is retimed by two
static flip-flops, one on each LO edge, and a transmission-gate multiplexer
gives SP = LO ? QA : not QB. With D = 1 the cell's current flows to OUTP while
LO is high and to OUTN while LO is low, and with D = 0 the other way round,
so the carrier at the load goes as 2 code - 255. Code 128 leaves one LSB of
carrier, and code 255 gives full scale.

The LO must rise at the cells before D changes, and D must settle before the
LO falls. In the benches CLK rises 0.88 ns after LO_IN at every corner, which
puts the change of D in the middle of an LO-high half period at tt.

## Performance

PERFORMANCE_TABLE

## Plots

![Two-tone spectrum at tt](plots/twotone_spectrum.png)

The two-tone spectrum at the 50 ohm load (tt, tones at the carrier plus and
minus fs/32, each at a quarter of full scale), relative to the full-scale
carrier of the same run. It is written by `make`, from the twotone bench.
