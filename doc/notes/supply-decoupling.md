# Supply decoupling: edge decap, damper and ground tie

The plan's supply integrity paragraph (R25, R26) asks for an undamped,
low-resistance decap sized for each LO edge's charge, the bond-wire resonance
damped by a separate branch, and each die supply within 50 mV of its pin at
ff_hot and ss_cold. This note records what the old decoupling did, the
variants tried at ff_hot, the sizes adopted in `spice/nahanni_tx.spice` and
their figures.

## Definitions

Each bench that prints them takes them from the die's rails after the bond
wires (top-level VDD, VSS, VDDL, VSSL) and the sources' pins (vdd_src,
vss_src, vddl_src, vssl_src), over its measured window:

- `vddl_ripple_mv`, `vdd_ripple_mv`: the worst deviation of the die's supply
  across its two rails from the source across its two pins. This is the
  plan's definition and what a device between the two rails of its domain
  sees, the SP/SN drivers included.
- `vddl_bounce_mv`, `vdd_bounce_mv`: the worst deviation of one rail from its
  own pin. A device between a rail and a signal from off the die (CLK, LO_IN,
  the data lines) or from the other domain sees this.
- `vddl_mw`, `vdd_mw`: each source's voltage across its pins times the current
  it delivers. The VDD share holds the output current, which the chokes take
  from VDD's source, as well as the die's own VDD current; `supply_mw` is
  their sum as before.

The twotone bench writes them to `supply.txt` and `nahanni/post.py` prints
them over the coherent two-tone record; `nahanni/stress.py` prints the same
four ripple and bounce figures from the stress run's raw file, and counts the
devices above 1.98 V plus the worst ripple (`over_ripple_allowance`) and
above 1.98 V plus the worst of every ripple and bounce
(`over_bounce_allowance`).

## What the old decoupling did

VDDL/VSSL had 100 pF of 5/5 um gate and 20 pF of MIM, VDD/VSS 40 pF of gate
and 20 pF of MIM. A copy of the fullscale deck with twotone's save and wrdata
lines for the rails (15 LO cycles, merged extraction, the run folder copied
for each variant with only the decoupling lines changed) gave, from 5 ns to
the end and over the measured window:

| | ff_hot | ss_cold |
|---|---|---|
| VDDL ripple (mV) | 48.1, 36.9 | 22.0, 11.6 |
| VDD ripple (mV) | 9.7, 7.3 | 9.1, 7.0 |
| VDDL bounce (mV) | 241, 212 | 85, 85 |
| VDD bounce (mV) | 310, 252 | 128, 126 |

The ripple was near the limit at ff_hot, but the bounce was far over it. Its
spectrum peaks at 4.04 GHz (the tenth LO harmonic), and VSS and VSSL move in
antiphase (correlation -0.80): the two domains, each on its two pins (0.5 nH
per domain with its rails tied by the decap), ring against each other through
the capacitance between their nets (LO, LOB, WCK, the data lines and the
cells' inner nets all load VSS in the extraction and the wire loads), about
1.5 pF by the frequency, a tank of 26 ohm with almost no loss. It added to the
WCK flop's 2.25 V in the old stress record, most of which is the flop's own
overshoot (below).

## Variants at ff_hot

All on the same folder and deck, only the decoupling changed:

| | VDDL ripple | VDD ripple | VDDL bounce | VDD bounce |
|---|---|---|---|---|
| A: edge decaps and dampers below | 15.1, 13.8 | 7.7, 6.4 | 236, 195 | 305, 252 |
| B: A and a 100 pF MIM with 2 ohm of poly from VSSL to VSS | 14.4, 13.3 | 3.2, 2.7 | 104, 62 | 104, 55 |
| C: A and 1 ohm of poly from VSSL to VSS | 14.4, 13.3 | 3.3, 2.4 | 101, 59 | 104, 51 |

(mV, from 5 ns and over the measured window). The decaps and dampers alone
bring VDDL's ripple from 48 to 15 mV but leave the bounce; a tie between the
two grounds takes the 4 GHz mode away. A resistor alone does as well as the
MIM with a resistor, so C was adopted: the two grounds sit within a millivolt
of each other (0.1 ohm and a few mA a pin), so the tie carries no DC, and
1 ohm is far below the 26 ohm of the tank it damps.

## Sizes adopted

L_loop is 2 nH in each domain (two bond wires of 1 nH, with 0.1 ohm each).

- VDDL edge decap C0 = 195 pF, undamped: 175 pF of nfet gate at W/L = 5/2 um
  (2100 in parallel) and the 20 pF MIM. An edge's 5 to 7 pC dips it 25 to
  36 mV.
- The gate's own resistance. BSIM in the kit has no channel or gate
  resistance (no NQS), so a large gate decap is an ideal capacitor in the
  simulator. Each bank carries its estimate as a plain resistor: the channel
  at about 4.5 kohm/sq in inversion at ss_cold, distributed with source and
  drain both tied (Rsq L / 12 W), plus the 48 ohm/sq gate poly contacted at
  one end (Rsq W / 3 L). A 5/2 gate is about 190 ohm with 87 fF (16 ps),
  short against a 60 to 80 ps burst, and 2100 in parallel give 0.09 ohm, under
  10 mV at an 86 mA burst. The old 5/5 gate is about 390 ohm with 215 fF
  (85 ps), as slow as the burst itself, and its 100 pF bank about 0.8 ohm,
  which is the resistor-in-series-with-the-only-decap of R26; 5/5 gates now
  serve only the dampers, where the series resistance is wanted.
- VDDL damper: Z0 = sqrt(2 nH / 195 pF) = 3.2 ohm. 3.5 C0 = 720 pF (3360
  gates of 5/5, 0.12 ohm) in series with 2.0 ohm of sky130_fd_pr__res_generic_po
  (W = 48, L = 2 um), 2.1 ohm in all, 0.66 Z0, the flattest peak for
  Cd = 3.5 C0. On a linear model of the loop (2 nH, 0.2 ohm, C0 with its
  0.09 ohm) the peak impedance falls from 35 ohm at 255 MHz to 2.6 ohm at
  160 MHz (with C0 = 200 pF: 2.4 ohm for 4 C0 and 2 ohm, 3.3 ohm for 3 C0 and
  3.2 ohm).
- VDD edge decap C0 = 60 pF: 40 pF of 5/2 gate (470, 0.4 ohm) and the 20 pF
  MIM. The bias and the current cells draw little charge at an edge (its
  ripple was 7 to 10 mV on the old 60 pF and is 2 to 3 mV now).
- VDD damper: Z0 = 5.8 ohm, 3.5 C0 = 210 pF (1010 gates of 5/5, 0.39 ohm)
  and 3.4 ohm of res_generic_po (14/1), 3.8 ohm in all.
- Ground tie: 1.0 ohm of res_generic_po (48/1) from VSSL to VSS.

The poly resistor was checked in plain ngspice with the kit's corner files: a
30/2 um res_generic_po reads 3.22, 3.57 and 2.96 ohm at tt, ss_cold and ff_hot
(48.2 ohm/sq at tt, +11% and -8% at the corners, which the damping
tolerates), a sound operating point, and a noise density of 2.3e-10 V/rtHz,
which is 4kTR. res_high_po's two contact heads alone come to 2 x 346 ohm um / W
(14 ohm at W = 48 um) against the 1 to 3.4 ohm needed, and res_xhigh_po is the
trap's; neither serves here.

Gate area: 21,000 um2 (VDDL C0), 84,000 um2 (VDDL damper), 4,700 um2 (VDD C0)
and 25,250 um2 (VDD damper), about 135,000 um2 of gate, 0.18 mm2 or so drawn,
twice the drawn array's 88,339 um2. The 40 pF of MIM sits above the gates.
Nothing is drawn yet.

## Figures with the adopted decoupling

Rails copy of the fullscale deck (from 5 ns, and over the measured window):

| | ff_hot | ss_cold |
|---|---|---|
| VDDL ripple (mV) | 14.4, 13.3 | 7.0, 6.7 |
| VDD ripple (mV) | 3.1, 2.2 | 3.2, 2.0 |
| VDDL bounce (mV) | 101, 59 | 82, 20 |
| VDD bounce (mV) | 103, 51 | 84, 16 |
| full-scale power (dBm) | -1.19 (old -1.13) | -1.74 (old -1.73) |

Both ripples are well within 50 mV at both corners. What is left of the
bounce moves all four rails together (VSS and VSSL now in phase), near 5.6 to
6 GHz: the whole die against the board through its four supply pins in
parallel (0.25 nH) and the few pF of its signal pins. Its largest excursion,
about 100 mV at both corners, comes at 13.3 ns, when the data lines step from
code 128: the bench's dac_bridge drives the nineteen data lines as ideal
sources from ground into their capacitance to VSS. On the die the logic's own
drivers would supply that charge. In steady state at ff_hot it is 50 to 60 mV.
No element on the die reaches the board's ground, so the decoupling cannot
take this mode away; only the pins (more supply pins, or series resistance in
the signal inputs) can.

The twotone bench at tt on the merged extraction, the same deck with the old
decoupling (a copy of the run folder with only those lines changed) and with
the new:

| | old decoupling | new |
|---|---|---|
| im3_dbc | -49.06 | -48.21 |
| im3_circuit_dbc | -62.04 | -67.61 |
| tone_dbfs | -12.088 | -12.079 |
| supply_mw (vdd_mw, vddl_mw) | 17.15 (8.83, 8.32) | 17.16 (8.83, 8.33) |
| vddl_ripple_mv, vdd_ripple_mv | 20.4, 8.4 | 10.4, 3.3 |
| vddl_bounce_mv, vdd_bounce_mv | 189, 214 | 100, 102 |

The circuit's own IM3 improves by 5.6 dB and now meets the -64 dBc row at tt,
which the old decoupling missed on the extracted array. im3_dbc reads 0.85 dB
higher because of that. Split into the ideal quantized sequence's product and
the rest: with the old decoupling the lower product held a term of the
circuit's own at -62.0 dBc standing at 126 degrees to the stimulus's -48.2
dBc, which took 1 dB off it (-49.19 dBc), and the upper product (-49.09 dBc of
stimulus, -66.8 of its own at 92 degrees) read -49.06 dBc, the larger. With
the new decoupling the lower product's own term is -67.6 dBc at 91 degrees and
the upper's -82.6 dBc, so both products read the stimulus's own (-48.21 and
-48.93 dBc), and im3_dbc is the lower one, 0.6 dB from the stimulus's -48.8
dBc. The term went with the supply's ringing, so most of it came through the
supply. The power is unchanged, 17.16 mW at tt against the plan's 18 mW: the
decaps and the tie carry no DC.

The twotone bench at the other two corners with the new decoupling:

| | ss_cold | ff_hot |
|---|---|---|
| vddl_ripple_mv, vdd_ripple_mv | 7.2, 3.5 | 14.8, 3.6 |
| vddl_bounce_mv, vdd_bounce_mv | 98, 100 | 125, 127 |
| im3_dbc, im3_circuit_dbc | -48.25, -68.9 | -48.44, -69.0 |
| tone_dbfs | -12.072 | -12.078 |
| supply_mw (vdd_mw, vddl_mw) | 14.17 (7.76, 6.41) | 21.90 (9.87, 12.03) |

In the two-tone record the data lines step at every word, so the bounce is
the 100 to 127 mV of those steps, while the ripple stays at 7 to 15 mV.

make stress (ff_hot, full scale, runs/stress.md): the worst |VGS| falls from
2.25 to 2.19 V and |VGD| from 2.20 to 2.15 V, still in the WCK flop. With
ripple 13.3 mV and bounce 59 mV over that window, 1308 devices pass 1.98 V
plus the ripple and 505 pass 1.98 V plus the bounce. The worst no longer come
from the supply: the WCK flop's inner nodes m, t, mb and s go 150 to 220 mV
beyond the die's own rails (m reaches -0.224 V while VSSL is at -0.004 V),
and the cells' retiming flop nodes (xfa_m) 112 mV, which is clock
feed-through into their latch nodes, a matter for those blocks. 102 of 720
saved inner nodes pass a die rail by more than 50 mV.

Simulator rate: the fullscale copy at ff_hot took 21050 Newton iterations,
5000 accepted and 1931 rejected time points against 21098, 4964 and 1842
before, and at ss_cold 17098, 3837 and 1427 against 19890, 4496 and 1774. The
damped supply does not multiply rejected points. (The wall-clock times of
these runs are not comparable: the machine ran 12 to 14 jobs on 8 cores.)
