# Nahanni-TX datasheet

Nahanni-TX is an 8-bit mixing RF DAC for SKY130 that drives a 403 MHz carrier,
modulated by an 8-bit amplitude code at 201.5 MHz, into a lattice balun and a
50 ohm load. Each cell's current is commutated between the two outputs by
the LO, and the data bit sets the sign of the cell's share, so the carrier at
the load goes as 2 code - 255 and the output conductance is the same at every
code.

Every figure on this page names the run that made it and its source: the
drawn array after C-only extraction, the transistor-level schematic, or the
band-pass model. The drawn array is extracted, its parallel fingers are
merged into the schematic's form, and that netlist stands in for the array
in every bench of the whole circuit. The LO driver and the bias blocks are
still schematics, with estimated loads on the lines between blocks that are
not drawn. The schematic array carries the wire loads of the drawn cell
tile, written from its extraction, and serves the cell testbench.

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
and B0..B3 after the next one. Reset loads code 128.

## Operation

Each cell of weight w carries w units of 18 uA, 4.59 mA at full scale. Its
data bit is taken by a capture flip-flop on the falling edge of WCK, the word
clock that the LO driver makes by sampling CLK on the LO rising edge, and is
then retimed by two static flip-flops, one on each LO edge. Each latch of the
three flip-flops holds its state through a keeper that is clocked off while
its pass gate is on. Each switch
gate has its own steering multiplexer, a pair of three-state inverters that
LO and LOB enable in turn, so the multiplexer restores the logic level. It
drives the 17 slices of the switch driver, inverters of which w drive the
cell's switch fingers and the rest dummy fingers, so every weight sees the
same load per slice. Together they give SP = LO ? QA : not QB and SN its
complement. The n stack of the multiplexer is stronger than its p stack, so
the rising switch gate leads the falling one and the pair crosses near the
top of VDDL, where one switch of the pair always conducts. With D = 1 the
cell's current flows to OUTP while LO is high and to OUTN while LO is low,
and with D = 0 the other way round. Code 128 leaves one LSB of carrier, and
code 255 gives full scale.

## Interface timing

| Parameter | Value | Condition |
|---|---|---|
| CLK rising edge | on an LO_IN falling edge | every corner; the word clock flop then samples CLK half an LO period from either CLK edge |
| WCK falling edge after the launching CLK edge | 3.7 ns | the LO rising edge after it |
| capture of the word after CLK | 4.16 to 4.46 ns | cell block bench at ff_hot and ss_cold, drawn tile's wire loads, commit 092d1b8 |
| logic outputs stable after CLK | 3.8 to 4.5 ns | the window the logic's flow is constrained with |
| code[7:0] taken on CLK edge n reaches the switches | 6.2 ns after edge n + 1, plus the LO driver's delay | output register on edge n + 1, then capture, flop A on the next LO falling edge and flop B on the rising edge after it |
| flop A output after its LO falling edge | 384 to 389 ps | slow silicon at 1.62 V from -20 to 10 C; retime bench on the extraction of commit 092d1b8 |
| flop A settled before the LO rising edge that selects it | 592 ps or more | slow silicon at 1.62 V from -20 to 10 C, same runs |

The routed logic meets this window at its slow and fast corners with a 5%
derate (setup and hold slack below).

## Performance

The table comes from `signoff run` under `.ci/run` on a clean clone of commit
ac1357f (empty HOME, CI=true). The corners are tt (1.8 V, 27 C), ss_cold
(1.62 V, -20 C, high R and C) and ff_hot (1.98 V, 85 C, low R and C). Every
figure marked extracted was simulated on the drawn array's merged extraction
with the other blocks as schematics.

| Parameter | Condition | tt | ss_cold | ff_hot | Unit | Source |
|---|---|---|---|---|---|---|
| Full-scale output power | code 255, 50 ohm through the balun | -1.27 | -1.55 | -1.11 | dBm | extracted |
| Two-tone IM3 | tones at fc plus and minus fs/32, each at a quarter of full scale | -48.33 | -48.24 | -48.28 | dBc | extracted |
| Two-tone IM3, stimulus's own product taken off | as above | -68.2 | -67.5 | -70.8 | dBc | extracted |
| Tone level | against the same run's full-scale carrier | -12.14 | -12.13 | -12.14 | dBFS | extracted |
| Supply power | two-tone, VDD and VDDL, including the output current | 17.97 | 14.87 | 22.18 | mW | extracted |
| Supply power shares | VDD, VDDL | 8.83, 9.14 | 7.77, 7.10 | 9.87, 12.31 | mW | extracted |
| Die supply ripple | VDDL, VDD, across the rails against the pins | 12.8, 3.4 | 9.0, 3.4 | 17.9, 3.4 | mV | extracted |
| Carrier at code 128 | worst of 8 mismatch samples | -45.89 | -44.69 | -46.11 | dBc | extracted |
| Carrier at code 128 | no mismatch, the array's own configuration | -47.07 | -47.50 | -47.18 | dBc | extracted |
| Static INL, LO held | worst of 10 mismatch samples | 0.191 | | | LSB | extracted |
| LO edge at the cells | 10 to 90% | 70.5 | 92.4 | 61.5 | ps | extracted |
| LO/LOB crossing skew | at the cells | 3.8 | 1.5 | 6.2 | ps | extracted |
| Logic setup and hold slack | slow and fast corners, 5% derate | 0.956, 0.127 | | | ns | routed logic |

The supply power at ff_hot is over 20 mW, which the specification holds at
tt only. The steering multiplexers were widened to twice their width to
halve the unary cells' timing spread under mismatch (design note on cell
timing under mismatch), and with the flops' clocked keepers their gates slow
the LO edge at the cells to 92 ps at ss_cold, over the 80 ps that the LO
driver was sized for. The die's supplies stay within 18 mV of their pins, but the whole die still moves by
about 100 mV against the board when the data lines step, which on-die
decoupling cannot remove (design note on the supply decoupling).

## Model

The band-pass model treats the carrier as G(k) = (α1 k + α3 k³)
exp(j (β0 + β2 k²)) of the code offset k from mid-scale, after "Relation
Between INL and ACPR of RF DACs" (Sections II-B, III and V). Its parameters
are fitted at each corner from the carrier of the die's output current at
codes 0, 64, 191 and 255, simulated through the leaf blocks of that corner.
Its two-tone IM3 uses the twotone bench's own 32 codes, and its ACPR four
equal in-phase tones 1 MHz apart with peak envelope at full scale.

| Parameter | tt | ss_cold | Unit |
|---|---|---|---|
| α1 (carrier current per code step) | 45.52 | 44.10 | uA |
| α3 | -1.81 | -2.08 | pA |
| compression at full scale, α3 k² / α1 | -0.065 | -0.077 | % |
| β0 | -0.81 | -1.06 | mrad |
| β2 | 0.100 | 0.130 | urad |
| phase excursion, mid-scale to full scale | 0.093 | 0.121 | degrees |
| end-point INL of the fit | 0.032 | 0.038 | LSB |
| two-tone IM3 on the twotone codes (`model.im3_dbc`) | -48.65 | -48.62 | dBc |
| four-tone ACPR | -68.66 | -66.43 | dB |
| noise at 4 MHz from the carrier (estimate) | -137.3 | -137.4 | dBc/Hz |
| noise in the 2 to 6 MHz channel (estimate) | -71.1 | -71.2 | dBc |

The two figures below are the pair to compare. The model's IM3 on the exact,
unquantized two-tone envelope and the circuit's own IM3 with the ideal
quantized sequence taken off both leave out the stimulus's -48.8 dBc product.

| Two-tone IM3 without the stimulus's product | tt | ss_cold | Unit | Source |
|---|---|---|---|---|
| model on the exact envelope (`model.im3_circuit_dbc`) | -79.3 | -77.0 | dBc | model |
| circuit, ideal quantized sequence taken off (`twotone.im3_circuit_dbc`) | -68.2 | -67.5 | dBc | extracted |

Both tables come from the CI run of commit ac1357f, with the model's
parameters fitted on the drawn array's merged extraction. The model's
two-tone IM3 at tt is within 0.32 dB of the twotone bench's -48.33 dBc.
Both are set by the quantized codes' own product of -48.8 dBc, because the
array itself is linear to within 0.07% at full scale. The ACPR limit of
-28 dB at ss_cold is met with 39 dB to spare.

### What the model can and cannot predict

The model predicts what the array does with a code that stands still: the
compression and the phase change of the carrier across the code range, the
end-point INL of the running DAC, and from these the IM3 and ACPR that a
slowly moving code would see. It also reproduces the quantized stimulus's own
product exactly, which is why its im3_dbc agrees with the twotone bench.

It does not predict the circuit's own two-tone IM3. The largest term of that
IM3 lives in the word right after each code step, which a fit to held codes
never sees. We isolated it at tt on the drawn array's merged extraction with
the twotone codes read at the die's pins, once with the data moving every
word and once with every word given twice, and named it with a run that
toggles code pairs every word (settling decks of commits f0cc389 and 054493e
on the circuit of commit 741aa1d, design note on the step term).

| Stimulus-free two-tone IM3 at tt, merged extraction | data moves every word | every word given twice |
|---|---|---|
| circuit at the load | -64.6 dBc | -68.8 dBc |
| circuit at the die's pins | -65.6 dBc | -69.0 dBc |
| model, static fit | -75.9 dBc | -75.9 dBc |
| model with the step term, γ from the toggle run | -66.6 dBc | -71.2 dBc |

When the data moves half as often, the circuit's IM3 drops by 3.4 to
4.2 dB, while a static term would not move. Inside each word, the LO cycle
right after the step carries a product 11 dB above the next one. The word's
carrier moves by γ k[n] W[n], where W[n] is the weight of the cells whose
data changes into that word, whatever the direction. A one-code step from 191
to 192 (W = 31) moves it twice as much as a 16-code step from 186 to 202
(W = 16). γ is about 2.5 nA at about 120 degrees from the carrier, so every
unit of weight that changes turns the whole array's carrier in that word by
about 50 urad (20 fs). Holding the bias lines or the die supplies with 1 uF
leaves the term where it was, and the LO and LOB crossing at the array does
not move with W, so it comes through the cells and the outputs they share. With γ
from the toggle run, which has not seen the two tones, the model comes
within 1.0 to 2.4 dB of the circuit.

Those runs predate the reworked supply decoupling and the wider steering
multiplexers, which together took the twotone bench's circuit IM3 at tt on the
extraction from -62.0 dBc (rate record) to -68.1 dBc in the CI run of commit
bb232b8. The settling runs have not been repeated on the present circuit, so γ
there is not known yet.

The model bench does not fit γ yet, so its printed figures are those of the
static fit alone. A predistortion table built from them would not correct
this term, because the term depends on the previous code as well as the
present one.

### Against the closed form of the paper

For a pure cubic the model's four-tone ACPR sits 2.5 dB above Eq. (21) of
"Relation Between INL and ACPR of RF DACs" (Section III), at every INL of
interest. The table uses N = 255 units and the paper's normalization of Eq.
(8), the end-point INL against α1 N/2, so 1 LSB is about 0.0078.

| End-point INL (LSB) | Eq. (8), normalized | Model ACPR (dB) | Eq. (21) (dB) | Difference (dB) |
|---|---|---|---|---|
| 0.1 | 0.00078 | -67.30 | -69.80 | 2.50 |
| 0.3 | 0.00234 | -57.77 | -60.27 | 2.51 |
| 0.6 | 0.00465 | -51.76 | -54.28 | 2.52 |
| 1.0 | 0.00769 | -47.35 | -49.88 | 2.53 |
| 2.0 | 0.01507 | -41.38 | -43.94 | 2.56 |

The channels, the tone count and the peak envelope are the same in both: four
tones of N/8 each, the three third-order products on one side against the
four tones. The 2.5 dB is 20 log(4/3). The paper's cubic acts on the RF
waveform itself, so only three quarters of its third-order term fall around
the carrier. In the mixing DAC the code is the envelope, and G acts on it
directly, so the whole term does. The difference grows by 0.06 dB at 2 LSB
because the fundamentals' compression carries the same factor. Eq. (21)
assumes compression (α3 against α1), which is what the fit finds at tt and
ss_cold. The paper's example that turns 10% into 25.6 LSB counts the INL
against the whole range N instead, which would put Eq. (21) another 6 dB
lower. `tests/test_model.py` checks the 2.5 dB and prints the table.

### Noise

The noise floor is an estimate. ngspice has no periodic noise analysis, so a
`.noise` run of the held full-scale state (LO high, code 255) gives the
output noise, and the LO's square wave is taken to carry it to the carrier in
the same ratio to full scale as the signal. Noise folded from the LO's
harmonics and the switches' own noise during their edges are not included.

## Plots

All curves come from the CI run of commit ac1357f, drawn by `make plots`
(`INL_SAMPLE=6`), with the drawn array's merged extraction in every run.

![Two-tone spectrum at tt](plots/twotone_spectrum.png)

The two-tone spectrum at the 50 ohm load (tt, extracted), relative to the
full-scale carrier of the same run.

![Static INL at tt](plots/inl.png)

Static INL with the LO held (tt, extracted), mismatch sample 6, the worst of
the ten at 0.191 LSB.

![Carrier against code at tt](plots/model_tt.png)

![Carrier against code at ss_cold](plots/model_ss_cold.png)

The carrier of the die's output current at the four model codes, with the
model's fit, at tt and ss_cold (extracted). The amplitude is shown less the
fit's end-point line, in LSB, and the phase less its baseline. The points
stray from the odd fit by a few hundredths of an LSB, the carrier's even
part, which the model leaves out.

![Drawn cell array](plots/dac_array_layout.png)

The drawn cell array (Magic, 0.089 mm2), diffusion, poly and the lower metals.

![Routed logic](plots/logic_layout.png)

The logic after the stock OpenROAD flow on sky130hd.
