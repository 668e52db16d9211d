# Nahanni-TX

Nahanni-TX is an 8-bit band-pass current-steering RF DAC for SKY130, the
transmitter core of a body-worn medical radio hub at a 403 MHz carrier. It
takes an 8-bit amplitude code at fs = 201.5 MHz and drives the modulated
carrier (fc = 2 fs) into an off-chip lattice balun and a 50 ohm load.

It is a mixing DAC. Every cell's current is commutated between the two outputs
by the LO, and the data bit only sets the sign of that cell's share, so each
output sees every cell for half of each LO period and the output conductance
is the same at every code. Fifteen unary cells (weight 16) carry the upper
four bits and four binary cells (8, 4, 2, 1) the lower four, 18 uA per unit
and 4.59 mA at full scale.

```
 code[7:0] ─► nahanni_logic ── T1..T15, B0..B3 ──────► dac_array ── OUTP, OUTN ─► chokes, DC blocks,
 CLK 201.5 MHz ─┬─┘  (SystemVerilog, d_cosim)           ▲  ▲  ▲                   lattice balun ─► 50 Ω
                └───────────────┐                       │  │  │
 LO_IN 403 MHz ──────────► lo_driver ── LO, LOB, WCK ───┘  │  │      VDDL, VSSL: lo_driver, cell logic
 IREF 72 µA ───► bias_mirror ─ VB ──────────────────────────┘  │      VDD, VSS: bias, current cells
                 cascode_bias ─ VCAS ──────────────────────────┘
```

## Blocks

| Block | Source | Ports | Function |
|---|---|---|---|
| bias_mirror | `xschem/bias_mirror.sch` | VDD VSS IREF VCAS VB IBC | IREF into an NMOS diode, copied by a PMOS mirror into a cascoded four-unit master that sets VB; IBC sources a copy of IREF to cascode_bias |
| cascode_bias | `xschem/cascode_bias.sch` | VDD VSS IBC VCAS | wide-swing stack that puts every M1 drain at Vdsat + 0.1 V at ss_cold |
| lo_driver | `xschem/lo_driver.sch` | VDDL VSSL LO_IN CLK LO LOB WCK | five tapered inverter stages split into LO and LOB rails with cross-coupled pairs; the word clock flop (`xschem/wck_flop.sch`) samples CLK on the LO rising edge and drives WCK through a two-stage buffer |
| dac_array | `xschem/dac_array.sch`, drawn by `layout/dac_array.py` | VDD VSS VDDL VSSL T1..T15 B0..B3 LO LOB WCK VB VCAS OUTP OUTN | nineteen cells, each with a capture flop on the WCK falling edge, two retiming flops on the LO edges, two steering multiplexers of three-state inverters, two sliced switch drivers and a four-transistor current stack; the cells' wire loads come from the drawn tile (`spice/cell_wire_loads.spice`) |
| nahanni_tx | `spice/nahanni_tx.spice` | VDD VSS VDDL VSSL IREF LO_IN CLK T1..T15 B0..B3 OUTP OUTN | the four blocks, supply decoupling on both domains and the estimated wire loads (`spice/wire_loads.spice`) |
| nahanni_logic | `rtl/nahanni_logic.sv` | clk rst_n code[7:0] therm[14:0] bin[3:0] | input register, thermometer decoder, output register; reset gives code 128 |

The board fixture (`spice/board.spice`) holds the pads, bond wires, damped DC
feed, DC blocks, the lattice balun and the 50 ohm load. The balun's four
elements (Q 30) are solved so that each output, with its own 0.6 pF, sees
100 ohm at 0 degrees through its pad and bond wire, and the fixture bench
prints both loads at 403 MHz.

## Word timing

CLK rises on an LO_IN falling edge at every corner. The word clock flop in the
LO driver samples CLK on each LO rising edge, half an LO period away from
either CLK edge, so WCK falls on the LO rising edge 3.7 ns after the CLK edge
that launched a word. Each cell's capture flop C takes its data bit on that
WCK edge (4.2 to 4.5 ns after CLK across the corners), flop A takes it from
C on the next LO falling edge and flop B on the LO rising edge after that.
The switches follow flop A while LO is high and flop B while it is low, so a
word reaches them 6.2 ns plus the LO driver's delay after its CLK edge. The
logic's outputs must be stable from 3.8 to 4.5 ns after CLK, and the stock
flow is constrained with exactly that window (`flow/constraint.sdc`).

Each latch of the three flops has a clocked keeper, which is off while its
pass gate is on, so the master latch follows D without a fight even on slow
silicon at 1.62 V. The retime bench checks that flops A and B of every cell
take each word on their named edges and hold it through the half periods in
which the switches follow them.

Each steering multiplexer is a pair of three-state inverters, so it restores
the logic level, and it drives the 17 slices of one switch driver directly.
A slice is an inverter on one switch finger: wt slices drive the switch gate
and the rest a dummy finger, so every weight has the same load per slice.
The n stack of the multiplexer is stronger than its p stack, so the switch
gate that rises leads the one that falls and the pair crosses near the top of
VDDL. No long or starved device sets an edge, which keeps the timing
independent of the drawn wiring (design note on the cell that drives its own
wiring).

## Model

The band-pass model (`nahanni/model.py`) follows "Relation Between INL and
ACPR of RF DACs" (Sections II-B, III and V). It treats the carrier as a
complex function of the code offset k from mid-scale,
G(k) = (α1 k + α3 k³) exp(j (β0 + β2 k²)), with k from -127.5 (code 0) to
+127.5 (code 255). The model bench (`python3 -m nahanni.model_bench`, bench
`model`) simulates the whole circuit through the leaf blocks that signoff
hands it for the corner, holds codes 191, 255, 64 and 0 for four words each,
and reads the carrier of the die's differential output current over the last
four LO periods of each hold. The negative codes have π taken off, α1 and α3
are fitted to the amplitudes and β2 to the phases, and β0 is the phase at
k = 0 against the middle of the fitted excursion. The bench then prints:

| Figure | What it is |
|---|---|
| `alpha1_ua`, `alpha3_pa` | the fitted AM/AM terms, per code step and per code step cubed |
| `beta0_mrad`, `beta2_urad`, `phase_excursion_deg` | the fitted AM/PM terms and the phase change from mid-scale to full scale |
| `compression_pct`, `inl_rf_lsb` | α3 k² / α1 at full scale, and the end-point INL of the fit |
| `im3_dbc` | two-tone IM3 of the model on the twotone bench's 32 codes (code phase 0), each word held for its word period |
| `im3_circuit_dbc` | the same on the exact, unquantized two-tone envelope |
| `acpr_db` | four equal in-phase tones 0.5 and 1.5 MHz either side of the carrier, peak envelope at full scale, the worse adjacent 4 MHz channel against the 4 MHz main channel |
| `noise_dbc_hz`, `noise_channel_dbc` | an estimate of the noise floor at 4 MHz from the carrier and in the 2 to 6 MHz channel, from a `.noise` run of the held full-scale state (ngspice has no periodic noise analysis) |

A pure cubic puts the model's four-tone ACPR 10.6 dB above its two-tone IM3
(10 log 11.5), and a pure AM/PM term gives the Bessel-function IM3 of a phase
that goes as k². `tests/test_model.py` checks both against their closed
forms, and puts the four-tone ACPR of a pure cubic 2.5 dB (20 log 4/3) above
Eq. (21) of the paper at every INL from 0.1 to 2 LSB, because the paper's
cubic acts on the RF waveform and ours on the envelope.

The static fit cannot see the circuit's largest distortion term. The carrier
of the word after each code step moves by γ k W, where W is the weight of the
cells whose data changes into that word, and γ is about 2.5 nA at tt
(design note on the step term). `model.im3_circuit_dbc`
(the model on the exact envelope) and `twotone.im3_circuit_dbc` (the circuit
with the quantized sequence taken off) are the pair that shows it, and the
datasheet's model section gives what the model can and cannot predict. The
model bench does not fit γ yet, so its printed figures are those of the
static fit.

## Results

The figures in this table come from `signoff run` under `.ci/run` on a clean
clone of commit ac1357f (empty HOME, CI=true, the shared documents beside
it). Every bench of `signoff/nahanni.toml` runs on the drawn array's merged
C-only extraction, with the LO driver and the bias blocks as schematics and
estimated loads on the lines between blocks that are not drawn. The drawn
array's own configuration, `signoff/dac_array.toml`, gives the column "Drawn
array". The column "Schematic" holds the figures of the CI run of commit
3642c60, where the same rows ran on the schematic array with the tile's wire
loads, the old supply decoupling and the narrower multiplexers. Those runs
cannot be repeated on this tree with `--schematic`, because the benches' start
files name the flat nets of the extraction. Model figures come from the
band-pass model fitted at that corner.

| Row | Limit | tt | ss_cold | ff_hot | Drawn array | Schematic, tt, ss_cold, ff_hot | Status |
|---|---|---|---|---|---|---|---|
| Full-scale power into 50 ohm (dBm) | at least -3 | -1.27 | -1.55 | -1.11 | | -1.30, -1.79, -1.11 | met, extracted |
| Two-tone IM3 (dBc) | at most -40 | -48.33 | -48.24 | -48.28 | | -49.37, -48.46, -49.43 | met, extracted (stretch -46 met at tt) |
| Circuit's own IM3, stimulus taken off (dBc, project row) | at most -64 | -68.2 | -67.5 | -70.8 | | -66.1, -71.6, -64.9 | met at tt, where it is held |
| Tone level against full scale (dBFS, ideal -12.04) | -13.5 to -10.5 | -12.14 | -12.13 | -12.14 | | -12.07, -12.06, -12.06 | met |
| Supply power, two-tone (mW) | at most 20 (project budget 18) | 17.97 | 14.87 | 22.18 | | 16.6, 13.7, 21.2 | met at tt, where both are held |
| Power shares VDD, VDDL (mW) | | 8.83, 9.14 | 7.77, 7.10 | 9.87, 12.31 | | | printed |
| Die supply ripple, VDDL and VDD (mV, project rows) | at most 50 | 12.8, 3.4 | 9.0, 3.4 | 17.9, 3.4 | | | met at ss_cold and ff_hot, where they are held |
| Carrier at code 128, 8 mismatch samples, worst (dBc) | at most -40 | -45.89 | -44.69 | -46.11 | | -45.0, -43.9, -45.2 | met, extracted |
| Carrier at code 128, no mismatch (dBc) | at most -40 | | | | -47.07, -47.50, -47.18 | | met, extracted |
| Static INL, 10 mismatch samples (LSB) | at most 0.6 | 0.083 to 0.191 | | | | 0.060 to 0.155 | met, extracted |
| Model four-tone ACPR (dB) | at most -28 (stretch -35) | -68.66 | -66.43 | | | -70.4, -76.9 | met at ss_cold, where it is held |
| Model two-tone IM3 (dBc, stretch row) | at most -40 | -48.65 | -48.62 | | | -48.61, -48.71 | met |
| Model agreement, model IM3 against the twotone IM3 at tt (dB) | at most 2 | 0.32 | | | | 0.77 | met |
| RF INL of the model's fit (LSB, project row) | at most 0.6 | 0.032 | 0.038 | | | 0.070, 0.030 | met at ss_cold, where it is held |
| Word-load check, codes off the line (project row) | 0 | 0 | | | | 0 | met |
| Flop A on its named LO edges, cell-words missed at ss and 1.62 V, -20, 0.5 and 10 C (project row) | 0 | | 0, 0, 0 | | | | met, extracted |
| Two-tone IM3 at ss, 1.62 V, 0.5 C (dBc, project row) | at most -40 | | -48.25 | | | | met, extracted |
| Logic testbench failures, unknowns after reset, routing violations | 0 | 0, 0, 0 | | | | 0, 0, 0 | met |
| Routed logic netlist in the testbench: failures, unknowns after reset (project rows) | 0 | 0, 0 | | | | 0, 0 | met |
| Logic setup and hold slack, slow and fast corners (ns) | at least 0 | 0.956, 0.127 | | | | 0.956, 0.127 | met |
| Unit current of the bias replica (uA, project row) | 16.2 to 19.8 | 17.60 | 17.25 | 17.85 | | 17.60, 17.25, 17.85 | met |
| Board fixture settling to 1% (ns) | at most 30 | 2.5 | | | | 2.5 | met |
| Each output's load at 403 MHz (ohm, degrees) | 100 within 5%, 0 within 10 | 99.4 at -0.5, 100.8 at +0.4 | | | | 99.4 at -0.5, 100.8 at +0.4 | met |
| Drawn array DRC, LVS | 0 errors, match | | | | 0, match | | met |
| Drawn array area (um2) | | | | | 88,859 | | |
| Worst inner logic net of the tile (fF, project row) | at most 10 | | | | 7.14 | | met |
| Worst inner net against its device load (project row) | at most 0.333 | | | | 0.686 | | missed after three recorded attempts, listed |
| Worst switch gate against its fingers (project row) | at most 0.333 | | | | 0.353 (weight 1) | | missed after three recorded attempts, listed |
| LO, LOB, WCK wiring (fF, project rows) | at most 500 each | | | | 264, 263, 133 | | met |

The three planted faults of the whole circuit were caught with the array's
layout key in place: a bias master of eight units (unit current 8.67 to
8.97 uA), an off-by-one thermometer decoder (2152 failures) and output
cascodes with their gates on their own drains, drawn into the tile and
re-extracted (model_inl 1.73 LSB at ss_cold). The drawn array's layout fault
(a VB contact at one end only) was caught by LVS. `signoff/nahanni.toml`
ended SIGNOFF PASS, and `signoff/dac_array.toml` ended SIGNOFF OPEN, with the
two tile wiring rows listed in `signoff/pending`. The run took 57 min 36 s of
wall time and 227 CPU-minutes on 8 cores, inside the 300 CPU-minutes and
over the 45 minutes that the project aims at. The supply power of 22.2 mW at
ff_hot is over the 20 mW that the specification holds at tt only.

The cell block bench gives the timing of the array with the drawn tile's
wire loads (`signoff sim signoff/nahanni.toml cell --corner X --schematic` on
commit 092d1b8, schematic). A cell commutes when its two switch currents are
equal, and its delay is the phase of its switch current's carrier against the
LO at the cells:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| commutation skew against the unary cell, weights 8, 4, 2 (ps) | 0.03, 0.41, 1.26 | -0.12, 0.33, 1.34 | 0.04, 0.26, 0.78 |
| commutation skew, weight 1 (ps) | 6.68 | 9.01 | 4.20 |
| carrier delay against the unary cells, weights 8, 4, 2, 1 (ps) | 0.4, 1.5, 3.5, 8.2 | 0.4, 1.8, 4.3, 11.6 | 0.4, 1.2, 2.6, 5.9 |
| SP/SN crossing, weight 16 and weight 1 (fraction of VDDL) | 0.936, 0.929 | 0.969, 0.966 | 0.887, 0.877 |
| common-node dip, weight 16 and weight 1 (mV) | 25, 10 | 28, 17 | 23, 24 |
| carrier that ignores D, worst weight (unit per unit of weight) | 0.000020 | 0.000002 | 0.000014 |
| capture of the word after CLK (ns) | 4.26 | 4.46 | 4.16 |
| B's hold margin after the LO rising edge (ps) | 511 | 762 | 393 |
| array VDDL power, 19 cells (mW) | 4.67 | 3.71 | 6.36 |

The weight-1 cell misses the 3 ps rule at every corner, because its one
slice has a drain strap of its own on the switch gate (design note on the
weight-1 cell late on its drawn switch gate); it is listed in
`signoff/pending`. Under mismatch at ss_cold the unary cells' carrier delay
spreads by 1.4 ps on the schematic and 0.9 ps on the extraction, against 2.5
ps, while weights 2 and 1 spread by about 4 ps (design note on cell timing
under mismatch), also listed.

The quantized two-tone stimulus has its own third-order product at -48.8 dBc
(code phase 0), and the twotone bench's floor with exact current sources for
the die is -86.8 dBc (`runs/floor.md`). The drawn array covers 0.089 mm2,
and the supply decoupling, which is not drawn, needs about 0.18 mm2 of gate
(design note on the supply decoupling). Every row that is not met stands in
`signoff/pending` with its reason.

## Tools

The project needs ngspice 45 with XSPICE and Icarus Verilog's libvvp (the
logic runs inside every circuit bench through d_cosim), Icarus Verilog,
xschem, the sky130A PDK under `PDK_ROOT`, OpenROAD-flow-scripts under
`FLOW_HOME`, Python 3 with numpy, pytest and matplotlib, and `signoff`, the
project's sign-off tool. `signoff run signoff/nahanni.toml` runs every bench
at the corners its rows name and judges each figure against the locked
limits. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed, with its reason, in
`signoff/pending`.

## Building and testing

| Command | What it does |
|---|---|
| `make` | netlists the schematics, compiles the logic, runs the twotone bench at tt and writes `doc/plots/twotone_spectrum.png` |
| `make check` | the test command of CI: netlists, logic, the array layout, the measurement tests, then `signoff run` on both configurations |
| `make floor` | the twotone bench's floor with exact current sources for the die, recorded in `runs/floor.md` |
| `make inl-sweep` | the full 256-code INL at tt by operating points, recorded in `runs/inl_sweep.md` |
| `make stress` | the worst VGS, VGD and VDS of every device at ff_hot and full scale, recorded in `runs/stress.md` |
| `make crossed` | the block benches at the crossed corners, recorded in `runs/crossed.md` |
| `make cases` | regenerates the code files in `tests/cases` and the clock plan |
| `make layout` | draws the cell array in Magic from the cell netlist, into `build/layout/dac_array.gds` |
| `make merged` | extracts the drawn array (C only) and merges its parallel fingers into the schematic's form, `build/layout/dac_array_merged.spice`, which signoff simulates as the array's extraction |
| `make layout-plot` | the layout picture `doc/plots/dac_array_layout.png` |
| `make plots` | the datasheet's two-tone spectrum, INL and model curves and the layout picture from the runs and the drawn array of the last `make check` |
| `make logic-plot` | runs the logic's flow and draws the routed logic `doc/plots/logic_layout.png` |

`.ci/run` installs what the build uses and calls `make check`.

## Tree

| Folder | Contents |
|---|---|
| `xschem/` | block and cell schematics |
| `spice/` | top level, wire loads, board fixture |
| `rtl/`, `tb/` | logic and its self-checking testbench |
| `flow/` | the logic through the stock OpenROAD flow on sky130hd, and its gate-level run |
| `layout/` | the layout script of the cell array and the picture script of both layouts |
| `benches/` | whole-circuit benches, block benches, clock plan, the crossed-corner configuration |
| `nahanni/` | stimulus, measurement, post-processing, the band-pass model and its bench |
| `tests/` | tests of the measurement code and the model; `tests/cases` holds generated code files, `tests/faults` the planted faults |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table, design notes, datasheet and plots |
| `runs/` | recorded results of the long make targets (floor, INL sweep, stress, crossed corners, simulator rate) |
