# Carrier leakage of the extracted array

The array_leakage row runs the leakage bench on the whole circuit with the
drawn array extracted (C only) and the other blocks as schematics, at tt,
ss_cold and ff_hot without mismatch (`signoff sim signoff/dac_array.toml
leakage --corner X`). On the schematic the same bench gives about -48.5 dBc,
one LSB as a mixing DAC should at code 128. The first drawn array missed the
-40 dBc limit at every corner in three recorded attempts. The new cell and its
hand-placed tile meet it at every corner (last section).

## Recorded attempts

| Attempt | Design | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| first, CI run of commit c4736a6 | interleaved placement, cell as first drawn | -29.9 dBc | +21.3 dBc | -36.8 dBc |
| second, commit 1b7fc21 | multiplexers, flop outputs and driver input stages sized for the drawn wiring | not run | -34.7 dBc (4353 µV, 235.3 mV) | not run |
| third, commit fbbb87f | as the second, footers at L = 4, binary cells with extra driver slices | -38.6 dBc (3238 µV, 274.1 mV) | -34.1 dBc (4870 µV, 246.4 mV) | -39.7 dBc (2905 µV, 280.2 mV) |

The figures in brackets are the carrier at code 128 (residual_uv) and the
full-scale carrier (fullscale_mv). Each run of the extracted array took 15 to
25 CPU-minutes and 3.9 GB on a shared machine. Between the second and third
recorded attempts, the footers alone (commit ea68193) gave -32.1 dBc at
ss_cold (6107 µV, 246.1 mV, 14.5 CPU-minutes).

Two earlier layouts of this row are kept for reference. The first drawn order
(commit 03f73ad) gave -34.5 dBc at tt (4909 µV, 261.1 mV), and a placement
that mirrored the SP path onto the SN path (commit 42cfce8) balanced YP and YN
at 22.1 and 22.8 fF but raised LO to 1.16 pF and gave -23.0 dBc at tt.

## Where the carrier comes from

A run of the extracted array costs three to five times a schematic run,
because every finger and slice is its own device. To isolate the cause cheaply
we put the extracted capacitors onto the schematic array instead. `python3 -m
nahanni.annotate` flattens the schematic dac_array to the names of the
extraction (xt1/xdp/f becomes xt1_xdp_f) and adds every capacitor of the
extraction, or a chosen subset, so each device keeps its multiplier. With
`--run FOLDER` it also puts the result into a copy of the run folder of
`signoff sim signoff/nahanni.toml leakage --corner X --samples 0` and makes
the start file's flop names flat. That folder is then rerun by hand with
`ngspice -b run.sp` (SPICE_USERINIT_DIR pointing at the spice folder of the
original run) and read by `SIGNOFF_DIR=FOLDER python3 -m nahanni.post
leakage`. This annotated schematic reproduced the extracted array closely
(-28.3 against -29.9 dBc at tt, +21.1 against +21.3 dBc at ss_cold) at 5 to 7
CPU-minutes a run. For the bus loads we edited the wire loads in the copied
deck instead.

All runs below are on the layout of commit 58335af with the original cell
sizes, without mismatch.

| Change to the schematic run | Corner | residual_uv | fullscale_mv | carrier_dbc | CPU (min) |
|---|---|---|---|---|---|
| none | tt | 1021 | 273.39 | -48.6 | 4.7 |
| none | ss_cold | 1013 | 264.86 | -48.3 | 4.3 |
| LO and LOB at 0.797 and 0.815 pF | ss_cold | 946 | 264.59 | -48.9 | 4.0 |
| WCK at 0.562 pF | ss_cold | 1042 | 264.74 | -48.1 | 4.1 |
| LO, LOB and WCK as above | ss_cold | 963 | 264.62 | -48.8 | 4.2 |
| LO, LOB and WCK as above | tt | 1031 | 272.33 | -48.4 | 4.3 |
| every extracted capacitor | tt | 8755 | 228.39 | -28.3 | 5.2 |
| every extracted capacitor | ss_cold | 1687 | 0.149 | +21.1 | 6.9 |
| capacitors on the cells' own nets only | tt | 11907 | 241.44 | -26.1 | 5.3 |
| capacitors on the cells' own nets only | ss_cold | 1635 | 0.150 | +20.8 | 7.2 |
| only the cells' coupling to LO, LOB and WCK | tt | 1012 | 273.51 | -48.6 | 4.8 |
| only the switch driver nets (SP, SN, x, f, dummy, f2) | ss_cold | 1170 | 37.71 | -30.2 | 4.2 |

The LO, LOB and WCK loads are the extracted wiring plus the 0.1 pF estimate
that the drawn deck still adds, as the extracted run sees them. They move
nothing, so the LO driver was left as it is. The carrier comes from the wiring
inside the cells. The multiplexer outputs, the driver input stages and the
footers were sized for device loads alone and cannot drive it (note on cell
logic too weak for its drawn wiring).

The unequal SP and SN paths were the other suspect. We ran the extraction of
commit ea68193 (footers at L = 4, before the extra slices) with every
capacitor split between its own nets and their mirror on the other path
(`--balance`), which makes YP and YN, SP and SN and the two drivers' nodes
exactly equal. That gave -36.0 dBc at tt against -35.5 dBc unbalanced, so the
imbalance is a small part. A delay that belongs to one path changes the cell's
duty cycle by the same amount for either D, and the fundamentals of the D = 1
and D = 0 waveforms stay exact opposites, so it adds to the output at 2fc and
not at fc.

## Second attempt

The multiplexers, the flop output inverters and the switch driver input stages
were made three to four times wider (table in the note on cell logic too weak
for its drawn wiring). On the schematic with the extracted capacitors this
gave -34.6 dBc at tt (4978 µV, 265.8 mV, 5.4 CPU-minutes) and -33.9 dBc at
ss_cold (4645 µV, 231.1 mV, 4.7 CPU-minutes), and the extracted array gave
-34.7 dBc at ss_cold. The full-scale carrier came back, but the switch gates
still fell only to 0.7 to 0.8 V at tt, because the footers could not drain
them.

## Third attempt

The footers went from L = 12 to L = 4, which gave full swings and -35.5 dBc at
tt on the annotated schematic. B3 and B2 then switched 76 and 126 ps late,
which we fixed with extra driver slices (note on binary cells late on their
drawn switch gate wiring). On the annotated schematic the third attempt gives:

| Corner | residual_uv | fullscale_mv | carrier_dbc | CPU (min) |
|---|---|---|---|---|
| tt | 3472 | 273.59 | -37.9 | 6.1 |
| ss_cold | 4792 | 246.07 | -34.2 | 5.4 |

The extracted array with the third attempt gave -38.6 dBc at tt, -34.1 dBc at
ss_cold and -39.7 dBc at ff_hot (first table, 16.3, 15.5 and 21.0
CPU-minutes). DRC and LVS passed on every layout of both attempts.

On the schematic, which carries none of the cell wiring, the same sizes break
the cell testbench's rules. The SP/SN crossing fell to 0.62 of VDDL at tt and
0.42 to 0.50 at ss_cold, the binary cells switched 3 to 17 ps early at tt and
5 to 29 ps early at ss_cold, and the carrier that ignores D rose to 0.0018
unit per unit of weight at ss_cold. The plan puts 3 ps of binary skew at -71.5
dBc of IM3, so 17 ps would be about -56 dBc, past the -64 dBc that the twotone
bench's own IM3 is held to at tt. The schematic leakage at tt (-48.5 dBc, 1034
µV, 274.2 mV) and the full-scale power at tt (-1.25 dBm) stayed as before. We
did not rerun the twotone, INL or mismatch leakage benches with these sizes.
Because a met row of the schematic would most likely fail and the drawn row
still misses, the cell sizes went back to those of commit 58335af. The
attempts stay in the history (commits 1b7fc21, ea68193 and fbbb87f).

## What is left

The drawn array is back where the first recorded attempt left it. At ss_cold
the SP/SN crossing of the third attempt comes about 1.0 ns after the LO edge,
at 1.19 to 1.31 V, so the common node dips to 0.39 V. At tt it comes 0.65 ns
after the LO edge, at 1.33 to 1.52 V, against 0.25 ns in the schematic. The
drivers are still slow against the wiring, and the crossing level depends on
which LO edge it follows. The wiring itself is the root of it. The logic rows
put one track per net at minimum spacing across the whole row, so the
multiplexer outputs and the drivers' inner nodes carry several times their
device load, and the switch gates more than their own gate capacitance. A
column that keeps each driver's slices, footers and switch gate together, with
wider spacing on the fast nets, is the next step. The schematic testbenches
carry none of this wiring, so the schematic cell testbench cannot judge a
cell sized for it. The annotated netlist runs near the schematic's rate and
could carry the drawn wiring into those benches.

## The new cell and tile

The cell now restores its level in three-state multiplexers that drive the
driver slices directly, with no long or starved device on the way to a
switch gate (design note on the cell that drives its own wiring), and the
tile puts each slice above the switch finger it drives (design note on the
drawn cell array). The drawn array is simulated as its merged extraction
(design note on the merged extraction). This is the first recorded attempt
of that design. `signoff sim signoff/dac_array.toml leakage --corner X` on
commit b083b6f gives:

| Corner | residual_uv | fullscale_mv | carrier_dbc | CPU (min) |
|---|---|---|---|---|
| tt | 1321.7 | 272.44 | -46.28 | 9.2 |
| ss_cold | 877.8 | 259.01 | -49.40 | 6.9 |
| ff_hot | 1021.6 | 276.84 | -48.66 | 7.2 |

The CPU time is the user time of the whole command, with its extraction and
LVS, while eight other runs shared the machine. The schematic with the drawn
tile's wire loads (`signoff sim signoff/nahanni.toml leakage --corner X
--samples 0`, same commit) gives -47.47, -47.58 and -47.53 dBc, so the drawn
array now reads within 1.3 dB of its schematic at tt and a little better at
the other two corners. The full-scale carrier at ss_cold is back to 259 mV,
where the first drawn array gave 0.15 mV.
