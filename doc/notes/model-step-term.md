# The static model misses the carrier error of the word after each code step

The model fits G(k) to the carrier at four codes, each held for four words,
so it sees only what the array does with a code that stands still. On the
drawn array's merged extraction at tt it reads -75.9 dBc of two-tone IM3 with
the quantized stimulus taken off, while the circuit's own IM3 read the same
way is -64.6 dBc at the load. The runs below show that the missing 11 dB come
from the word right after each code step. That word's carrier moves by
gamma k[n] W[n], where W[n] is the weight of the cells whose data changes
into the word, whatever the direction of the change, and gamma is about
2.5 nA at about 120 degrees from the carrier. Every unit of weight that
changes turns the whole array's carrier in that word by about 50 urad (20 fs)
and shortens it by about 0.003%. The die supplies and the bias lines do not
carry it, and neither do the LO lines.

## Runs

Every run is at tt on the merged extraction of the drawn array (the other
blocks are schematics), with the circuit of commit 741aa1d and the decks of
commits f0cc389, 9eb4841, 054493e and 2ff64d9. The model's parameters come from
`signoff sim signoff/nahanni.toml model --corner tt --out /tmp/runs/model/model_tt`.
The settling decks are not in the configuration. Each was composed with that
run's header and netlist as the model bench composes its own decks, and run
by `ngspice -b run.sp` with `SPICE_USERINIT_DIR` at the start-up file that
signoff wrote. Every figure below comes from
`python3 -m nahanni.settling --model MODEL_RUN RUN...`, apart from the fit
with sign(k) W, which was a one-off least-squares fit of the same form.

| Deck | What it runs | LO cycles | CPU (min) |
|---|---|---|---|
| model bench | the four held codes and the `.noise` run | 39 | 16.4 |
| settling_words | the twotone bench's codes, 6 words to settle and one period of 32 words, read at the load and at the die's pins | 84 | 31.7 |
| settling_pairs | the same codes with every word given twice, so the data moves half as often, one period of 64 words | 148 | 56.7 |
| settling_words_held_bias | settling_words with 1 uF from VB and from VCAS to the die's VSS | 84 | 32.0 |
| settling_words_held_supply | settling_words with 1 uF across the die's VDD and VSS and across VDDL and VSSL | 84 | 34.8 |
| settling_words_probe | settling_words with LO, LOB and WCK saved at the array's ports | 84 | 33.5 |
| settling_toggle | near k = 64, codes 186 and 202 (W = 16, one unary cell) and codes 191 and 192 (W = 31, one unary and four binary cells), each pair held and then toggled every word | 60 | 23.3 |

The held decks are diagnostic copies and are not a design. The machine was
shared with up to twelve other simulations, so the CPU times may read a
third high.

## Two-tone runs

The circuit's IM3 is read as the twotone bench reads it, with the ideal
quantized sequence scaled to the measured tones and taken off. At the die it
is read from the differential pin current, which does not pass through the
balun. The per-word figures take each word's carrier over its two LO cycles
from 0.3 ns after its LO_IN edge, fit g0 G(k[n]) + g1 G(k[n-1]) to them (g1
takes the part of the previous word that falls into each record, which is
linear), and give the IM3 of what is left.

| Figure (dBc unless given) | settling_words | settling_pairs | held bias | held supply |
|---|---|---|---|---|
| circuit IM3 at the load, stimulus taken off | -64.6 | -68.8 | -65.2 | -64.9 |
| circuit IM3 at the die, stimulus taken off | -65.6 | -69.0 | -65.6 | -65.1 |
| left by the static model, every word | -65.2 | -69.4 | -66.4 | -64.1 |
| the same, first LO cycle of each word alone | -61.1 | -67.1 | -63.4 | -61.8 |
| the same, second LO cycle of each word alone | -72.6 | -71.2 | -70.5 | -66.9 |
| gamma fitted to the words (nA) | 2.70 | 3.17 | 2.60 | 2.72 |
| phase of gamma against the carrier (degrees) | 133 | 106 | 128 | 140 |
| left once the step term is fitted too | -77.3 | -76.2 | -78.2 | -74.2 |

When the data moves half as often, the circuit's IM3 drops by 3.4 dB at the
die and 4.2 dB at the load. A static term would not move, and a term carried
only by the words after a step would drop by 6 dB, so most of it sits in
those words, with a smaller static or slowly settling part beside it. Inside
each word, the first LO cycle after the step carries a product 11 dB above
the second one.

Holding the bias lines or the die supplies with 1 uF leaves the circuit's IM3
and gamma where they were, so neither carries the term.

## Toggle run

On one period of the two tones, several forms fit the word errors about
equally well: k W, k |dk|, and an extra cubic (which the pairs run already
rules out). The toggle run sets them apart. It holds a code, then toggles it
with its neighbour every word, and compares each toggled word with the same
code held. The part of the error that changes sign with the step's direction
is linear in the step (mostly the previous word's share of each record, about
4.7 uA per code) and adds no product. The part common to both codes of a pair
is the step term.

| Pair | step (codes) | W | common part (uA) | phase (degrees) | gamma = common / (k W) (nA) |
|---|---|---|---|---|---|
| 186, 202 | 16 | 16 | 2.4 | 126 | 2.26 |
| 191, 192 | 1 | 31 | 5.3 | 116 | 2.66 |

A one-code step that changes five cells moves the carrier twice as much as a
16-code step that changes one. The common part follows W within 18%, while
against |dk| the two pairs differ by a factor of 36 and against the count of
changing cells by a factor of 2.2. So the term goes with the weight that
changes, which is the number of switch fingers, and their driver slices, that
skip the LO edge where the new word arrives. Its phase of about 120 degrees
is mostly a turn of the carrier with some loss.

How it scales with k is less sure. The toggle run holds k near 64, and on the
two tones sign(k) W fits the word errors as well as k W (2.23 against
2.28 uA rms left), though k W takes off more of the product (-77.3 against
-72.4 dBc left). We keep k W, which reproduces the IM3.

The path inside the array is not named yet. A copy of settling_words that
also saves LO, LOB and WCK at the array's ports (settling_words_probe, 84 LO
cycles, 33.5 CPU-minutes) times every LO and LOB crossing of the record.
The merged extraction has no resistance, so every cell sees that crossing.
Against W it moves by 4.7, 4.5, 3.1 and -12.4 fs per unit on the four
edges of each word, each within one or two standard errors (6 to 11 fs), and
by 0 on average. A turn of the whole carrier by the term would need about
18 fs per unit over the word, or about 70 fs on one edge. So LO and LOB do
not carry it either. The outputs that every finger shares,
and the cells' own switch drivers, are what is left.

## The model with the step term

`nahanni.model.word_envelope` adds gamma k[n] W[n] to G(k[n]) when the
parameters carry a gamma, and `stimulus_free_im3_dbc` reads the model's IM3
on the quantized codes with the ideal sequence taken off, as the twotone
bench reads the circuit. With gamma from the toggle run (the mean of both
pairs, 2.46 nA at 121 degrees), which has not seen the two tones:

| Stimulus-free IM3 at tt (dBc) | data moves every word | every word given twice |
|---|---|---|
| circuit at the load | -64.6 | -68.8 |
| circuit at the die | -65.6 | -69.0 |
| static model | -75.9 | -75.9 |
| model with the step term | -66.6 | -71.2 |

The model then comes within 1.0 to 2.4 dB of the circuit, where the static
fit missed by 10 dB or more. With gamma fitted to settling_words itself it
reads -66.4 and -71.4 dBc, and from settling_pairs -64.3 and -69.0 dBc.

The model bench does not fit gamma yet. Appended to the model deck's own
hold of code 191, the 191 and 192 pair (6 toggled words, then 3 words of 192)
would add 18 LO cycles, about 7 CPU-minutes a corner at 0.38 CPU-minute per
cycle, to the bench's 39.
