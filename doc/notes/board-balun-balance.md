# Balun loaded the two outputs unequally

The lattice balun was first tuned from Z0 = 100 ohm alone (39.5 nH and
3.95 pF), with 0.9 pF of die capacitance per side absorbed into the shunt
elements as if it sat right at the balun. That gives 200 ohm across the two
outputs, but it does not say how the 200 ohm splits between them. In a
lattice each output sees one element to the load and one to ground, and at
resonance these cancel, so the common mode is held only by the elements'
losses and by any detuning. The bond wire and pad between the die and the
balun were enough to split the load badly. OUTP swung 330 mV and OUTN 217 mV
at the carrier in the fullscale bench at tt.

The fix solves the four balun elements together, so that each output with
its own 0.6 pF of array and wire sees 100 ohm at 0 degrees through the 0.3 pF
pad and the 1 nH bond wire. Every element keeps Q 30 at the carrier. The new
values are 40.1 nH and 3.12 pF on the OUTP side, 3.84 pF and 35.7 nH on the
OUTN side. The fixture bench now drives the outputs with +1 and -1 mA at
403 MHz and prints the load of each side, with the die's 0.6 pF included.

| Fixture bench at tt | OUTP | OUTN | Settling to 1% | Full scale at the load |
|---|---|---|---|---|
| Z0 tuning, 0.9 pF absorbed | 124.1 ohm at -2.2 deg | 69.1 ohm at +12.6 deg | 7.4 ns | 271.9 mV |
| Solved for both sides | 99.4 ohm at -0.5 deg | 100.8 ohm at +0.4 deg | 2.5 ns | 276.6 mV |

The old row was taken from the old board include run in the new fixture
bench. With 0.9 pF on each output instead of 0.6 pF the old balun gives
120.1 ohm at -21.0 deg and 87.2 ohm at +26.9 deg.

The balance holds only near the carrier, because the lattice's common mode
resonates close to it. An AC run of the board include with the same drive
gives 90.0 ohm on OUTP and 111.8 ohm on OUTN at the lower tone (396.7 MHz),
and 118.4 and 82.4 ohm at the upper tone (409.3 MHz), all within 8 degrees. That mode also rings after the step from the full-scale reference to
the two-tone codes, with a time constant near 12 ns. The floor bench now
reads -81.2 dBc after the 7 settling words (`runs/floor.md`), against
-90.0 dBc with the old balun. In a copy of the floor bench run 200 ns longer,
the same product falls by about 3.6 dB per word and reads -111 dBc after 16
words, so this is settling and not a numerical floor. It stays 17 dB under the budget of the circuit's own IM3.
