# The static model misses the carrier error of the word after each code step

The model fits G(k) to the carrier at four codes, each held for four words,
so it sees only what the array does with a code that stands still. On the
drawn array's merged extraction at tt it reads -75.7 dBc of two-tone IM3 on
the exact envelope, while the same circuit's own IM3 with the quantized
stimulus taken off is -64.6 dBc. The runs below show that the missing 11 dB
come from the word right after each code step. That word's carrier carries
an error that grows with the step's size, whatever its sign, and with the
new code's own carrier, so it behaves as gamma k[n] |k[n] - k[n-1]|. The die
supplies and the bias lines do not carry it.

## Runs

Every run is at tt on the merged extraction of the drawn array (the other
blocks are schematics), with the circuit of commit 741aa1d and the decks of
commits f0cc389 and 9eb4841. The model's parameters come from
`signoff sim signoff/nahanni.toml model --corner tt --out /tmp/runs/model/model_tt`.
The settling decks are not in the configuration. Each was composed with that
run's header and netlist as the model bench composes its own decks, and run
by `ngspice -b run.sp` with `SPICE_USERINIT_DIR` at the start-up file that
signoff wrote. Figures come from
`python3 -m nahanni.settling --model MODEL_RUN RUN...`.

| Deck | What it runs | LO cycles | CPU (min) |
|---|---|---|---|
| model bench | the four held codes and the `.noise` run | 39 | 16.4 |
| settling_words | the twotone bench's codes, 6 words to settle and one period of 32 words, read at the load and at the die's pins | 84 | 31.7 |
| settling_pairs | the same codes with every word given twice, so the data moves half as often, one period of 64 words | 148 | 56.7 |
| settling_words_held_bias | settling_words with 1 uF from VB and from VCAS to the die's VSS | 84 | 32.0 |
| settling_words_held_supply | settling_words with 1 uF across the die's VDD and VSS and across VDDL and VSSL | 84 | 34.8 |

The held decks are diagnostic copies and are not a design. The machine was
shared with up to twelve other simulations, so the CPU times may read a
third high.

## Results

The circuit's IM3 is read as the twotone bench reads it, with the ideal
quantized sequence scaled to the measured tones and taken off. At the die it
is read from the differential pin current, which does not pass through the
balun. The per-word figures take each word's carrier over its two LO cycles
from 0.3 ns after its LO_IN edge, fit g0 G(k[n]) + g1 G(k[n-1]) to them (g1
takes the part of the previous word that falls into each record, which is
linear), and give the IM3 of what is left.

| Figure | settling_words | settling_pairs | held bias | held supply |
|---|---|---|---|---|
| circuit IM3 at the load (dBc) | -64.6 | -68.8 | -65.2 | -64.9 |
| circuit IM3 at the die (dBc) | -65.6 | -69.0 | -65.6 | -65.1 |
| left by the static model, every word (dBc) | -65.2 | -69.4 | -66.4 | -64.1 |
| the same, first LO cycle of each word alone (dBc) | -61.1 | -67.1 | -63.4 | -61.8 |
| the same, second LO cycle of each word alone (dBc) | -72.6 | -71.2 | -70.5 | -66.9 |
| gamma (nA per code squared) | 6.3 | 7.6 | 5.5 | 6.8 |
| phase of gamma against the carrier (degrees) | 141 | 102 | 131 | 135 |
| left once the step term is fitted too (dBc) | -76.4 | -75.0 | -76.6 | -75.5 |

The model alone reads -75.7 dBc on the exact envelope with the data moving
every word and -75.8 dBc every other word.

Three things name the term. When the data moves half as often, the circuit's
IM3 drops by 3.4 dB at the die and 4.2 dB at the load. A static term would not
move and a term carried only by the words after a step would drop by 6 dB,
so most of it sits in those words, with a smaller static or slowly settling
part beside it. Inside each word, the first LO cycle after the step carries a
product 11 dB above the second one. And among the forms we tried on the
word carriers (k |dk|, dk |dk|, dk |k|, dk k², dk³, an extra k³, and k times
the count of cells whose data changes), k |dk| takes off the most: what is left
falls from -65.2 to -76.4 dBc, against -73.5 dBc for an extra cubic and
-70.9 dBc for the count of changing cells. An extra cubic fits one period of
the two tones almost as well, but it would not drop when the data moves half
as often.

In size, k |dk| peaks in the two-tone near k = 45, where the step is 9
codes. There gamma moves the word's carrier by about 2.6 uA (0.06 LSB) at
about 135 degrees from the carrier, so that word is about 0.4 ps early and
0.04 LSB short.

Holding the bias lines or the die supplies with 1 uF leaves the circuit's IM3
and gamma where they were. The held supplies do take away most of the part
that follows the count of changing binary cells, which adds no third-order
product. The term therefore comes through a path inside the array, which
these runs have not named. The LO and LOB lines, which every cell's
multiplexer loads, and the output nodes that every cell shares are left.

## The model with the step term

`nahanni.model.word_envelope` adds gamma k[n] |k[n] - k[n-1]| to G(k[n]) when
the parameters carry a gamma. With gamma fitted from settling_words and
applied to the exact envelope, the model reads -66.8 dBc against the
circuit's -65.6 dBc at the die, and with every word given twice -72.3 dBc
against -69.0 dBc. With gamma fitted from settling_pairs it reads -64.0 and
-68.7 dBc. So the term brings the model within 1.2 to 3.3 dB of the circuit's
own IM3 at tt, where it missed by 10 dB. The two fits differ by 40 degrees
in phase, which is the spread of this estimate.

The model bench does not fit gamma yet. A run that holds a code and then
toggles it by 16 codes every word, near k = 64, would see about 7 uA of
error in the toggled words, against about 2 uA of word-to-word spread that
the static curve leaves at single codes, so gamma would come out to about a
third. That costs about 16 LO cycles a corner (7 CPU-minutes) on top of the
bench's 39.
