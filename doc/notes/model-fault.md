# No cell or bias slip tried moves the model ACPR past its limit

The model's ACPR sees only how the carrier's amplitude and phase change with
the code. In the mixing DAC every cell is commutated in every LO half period
whatever its data, so the one thing a cell sees that follows the code is the
output swing, about 0.27 V peak on each output at full scale. The output
cascode M4 has its gate at VDD and holds the switch drain (DP) at
VDD - VGS4, 0.64 V at ss_cold, so the stack under it never sees that swing. A
planted slip has to bring the swing into the stack to reach the limit of
-28 dB. By the model's own code (`nahanni.model.acpr_db`), a pure cubic needs
about 17% compression at full scale for -28 dB and 40% for -20 dB, and a pure
AM/PM term needs about 10 and 25 degrees of phase excursion.

## Healthy design

`signoff sim signoff/nahanni.toml model --corner ss_cold --out build/signoff/model_ok`
on commit fd02f01, transistor-level schematic with estimated wire loads:

| Figure | Value |
|---|---|
| model.acpr_db | -65.7 dB |
| model.im3_dbc | -49.1 dBc |
| compression_pct | +0.23 |
| phase_excursion_deg | -0.050 |
| carrier_255_mv | 264.3 |
| inl_rf_lsb | 0.11 |
| CPU time of the run | 862 s |

## Operating point of each candidate

We first looked at each candidate in a DC sweep at ss_cold with the LO held
high and code 255, so every unit steers to OUTP. OUTP is forced by a source
and swept, and the current into it is read. The deck follows the model noise
deck's setup with ideal supplies and is not part of the project. A rough estimate of
the model ACPR from these curves drives a resistive load with the current
square wave and ignores harmonics and capacitance.

| Candidate | Full-scale current at OUTP = VDD (mA) | Current change at OUTP = 1.30 V | Estimated ACPR (dB) |
|---|---|---|---|
| healthy | 4.45 | -0.01% | |
| M4P and M4N gates on their own drains (OUTP, OUTN) | 4.45 | -1.9% | -57 |
| bias master drawn with one M1 unit (W = 3 um, nf = 1) | 14.5 | -0.7% | -57 |
| cell M1 at L = 0.5 um | 10.5 | -0.07% | -83 |
| cell M1 at L = 0.15 um | 14.6 | -0.3% | -62 |
| cell M1 at W = 12 um per unit | 19.0 | -0.6% | -44 |
| cell M1 at W = 30 um per unit | 30.5 | -1.9% | -26 |

With the gate at VDD the stack loses current only once OUTP falls below about
0.6 V, so only a much larger current (and swing) reaches it. The gate on the
drain makes DP follow OUTP one for one, and the current then falls off below
about 1.2 V, still under the 1.35 V bottom of the full-scale swing. We ran the
model bench only on the gate-on-drain slip and the two wide M1 slips.

## Model bench results

Each run is `signoff sim signoff/nahanni.toml model --corner ss_cold` from a
scratch copy of commit fd02f01 with the change applied, after
`make netlist logic`.

| Candidate | acpr_db | compression_pct | phase_excursion_deg | im3_dbc | carrier_255_mv | CPU (s) |
|---|---|---|---|---|---|---|
| M4 gates on their own drains | -42.2 | -3.56 | +0.080 | -44.8 | 246.6 | 880 |
| M1 at W = 12 um per unit | -43.4 | -2.52 | -1.10 | -45.2 | 1086 | 1045 |
| M1 at W = 30 um per unit | no figure | | | | | 1025 |

The gate-on-drain slip leaves the DC operating point as it was (both choke
currents agree with the healthy run within 0.1 uA) and moves ACPR by 23 dB,
which is still 14 dB short of the limit. The compression it gives in the
transient is about six times what the DC estimate gives. We have not looked
at the OUTP and DP waveforms to see why. The 30 um run stopped at the bench's
own start check, with the two choke currents at 15.193 and 15.319 mA, 62.9 uA
from half of their sum against 50 uA. Fitting that run's written carrier with
`nahanni.model` gives -30.9 dB and -10.3% compression, so it would not reach
the limit either. Its full-scale current is also seven times the design's.

## The planted fault

No candidate reaches -28 dB at ss_cold, so no planted slip can fail the
model_acpr row. The fault that moves a model figure is the gate-on-drain slip
(`tests/faults/output_cascode_gate_on_drain.patch`), held by the project row
model_inl. That row holds the end-point INL of the running DAC's carrier,
from the model's alpha1 and alpha3 (Section II-A, Eq. 8, of "Relation
Between INL and ACPR of RF DACs"), to the 0.6 LSB of the static INL row at
ss_cold. With the model bench that reads the die's output current (four-word
holds), the slip gives at ss_cold:

| Figure | healthy | M4 gates on their own drains |
|---|---|---|
| inl_rf_lsb | 0.022 | 1.54 |
| compression_pct | -0.044 | -3.05 |
| acpr_db | -69.2 | -43.5 |
| im3_dbc | -48.7 | -45.2 |

Both runs are `signoff sim signoff/nahanni.toml model --corner ss_cold`, the
healthy one on this design and the faulty one on a scratch copy with the
patch applied (8.5 CPU-minutes each). The array's linearity rests on the M4
gate sitting at VDD, and a slip that defeats it moves the model's ACPR by
about 26 dB of the 41 dB needed to reach the limit.
