# Merged extraction of the drawn array

Magic's C-only extraction of the drawn array gives every finger and every
driver slice its own device, 4851 in all, where the schematic has 1558
instances with nf or m. We merge the parallel fingers back into the
schematic's form before simulation, which cuts the array to 1559 devices and
the CPU time of a run by half or more, with the same carrier figure. `make
merged` does it in two steps:

```
signoff extract -D merged= signoff/dac_array.toml dac_array
python3 -m nahanni.merge build/extracted/dac_array.spice build/layout/dac_array_merged.spice --nf-fallback
```

The first writes Magic's flat netlist with the schematic's net names. With
`merged` left at its default, `signoff/dac_array.toml` names the merged
netlist as the array's `extracted` netlist, so every bench of that
configuration simulates it and signoff runs its LVS against the schematic
(1558 devices and 30 ports match). Note that `signoff extract` writes the
given netlist once `extracted` is set, which is why the first step clears it.
`make check` depends on `merged`.

## Which fingers are merged

Fingers are merged when they have the same model, gate, bulk, both channel
nets (drain and source either way round), length and finger width. Each
group then takes the form of the schematic device that it belongs to. The
schematic is flattened to the extraction's names (xt1/xdp/x becomes
xt1_xdp_x), and a group belongs to the schematic device with the same model,
length, gate, bulk and channel nets.

| Schematic device | Merged device | Junctions (ad, as, pd, ps) |
|---|---|---|
| nf above 1 (the current stack M1 to M4) | W and nf summed | summed |
| nf of 1, with any m (driver slices, dummies, flops, multiplexers) | drawn finger width, m = number of fingers | the group's mean |
| none, drain and source on one net (layout dummy) | drawn finger width, m = number of fingers | the group's mean |

A finger drawn the other way round has its drain and source junctions
swapped before they are added. The mean equals one finger's junction when
the fingers are alike, and keeps the group's total where Magic put a large
shared diffusion on one finger (520 µm² on one dummy load of B0's SN
driver, which becomes 32.5 µm² on each of its 16 copies). The 69 dummies of
M1's size (3/2, every terminal on VSS) are the only layout dummies today.

The script stops on a group that belongs to no schematic device, on a group
whose schematic device has both forms, and on any line it cannot read.
Single fingers, capacitors, comments and the subcircuit lines are copied as
they are.

## Model check of the merged sizes

Every distinct merged size goes into one small deck with the device fully on,
run as an ngspice operating point at tt, ss and ff with the kit's models and
the model check on (`ng_nomodcheck` unset). ngspice stops at the first device
that fails its check, so the deck is rerun without it until it runs clean. A
failing size stops the script with its devices named.

Each corner is run in two modes, because they bin an nf device differently.
Plain ngspice picks the model bin by the total width, while signoff's start-up
file sets `ngbehavior=hsa`, which picks it by the finger width. A 5.04 µm
nfet with nf = 12 (0.42 µm fingers, L = 0.15 µm) fails plain at every corner
with a negative u0, and passes in signoff's mode, where it takes the bin of a
single 0.42 µm finger. Today's layout has 21 merged sizes, and every one
passes in both modes once B2's output cascodes take m (next section). We also ran them once by hand at the temperatures of
ss_cold and ff_hot, and they passed.

## B2's output cascodes

The plain check fails B2's output cascodes as the schematic draws them (M4P
and M4N, W = 4 µm, nf = 4, L = 0.15 µm). At ss the bin of a 4 µm device gives
Pclm = -0.069 and Drout = -0.109 with 1 µm fingers. The same width passes with
nf = 2 or nf = 1, and 3 µm with nf = 3 passes, while 5 µm with nf = 5 fails.
In signoff's mode the device passes, so the runs of the schematic are not
affected, but a plain ngspice run of the schematic at ss is. With
`--nf-fallback` a group whose summed nf size fails takes m at its drawn width
instead (W = 1 µm, m = 4), which is exactly what the unmerged extraction
simulates, and LVS still matches. Without the option the script stops on
X467 and X1352.

## How close the nf form is to the drawn fingers

In signoff's mode the nf form matches the separate fingers at tt, and at ss
and ff it comes close. A current-stack M1 (48 µm, nf = 16, L = 2 µm) mirrored
from a four-unit diode of the same form (12 µm, nf = 4) carries 0.9% more
than sixteen 3 µm fingers at ss_cold and 0.7% less at ff_hot (operating
points by hand). The leakage runs below show the same 0.9% in the choke
currents at ss_cold. In plain ngspice the two forms differ by 10% for M1 and
by up to 36% for a 1 µm cascode finger, so the merged netlist, like the
schematic, must only be simulated in signoff's mode.

## Leakage bench, merged and unmerged

All runs are on the layout of commit dadba8a. The unmerged runs take Magic's
netlist, the merged runs the netlist that `make merged` wrote at commit
aa390d9 (the same netlist as the current script writes). The two tt runs ran
one after the other on the shared machine, the two runs at ss_cold and the
two at ff_hot side by side.

```
signoff sim -D merged= signoff/dac_array.toml leakage --corner tt --out build/leak_unmerged
signoff sim signoff/dac_array.toml leakage --corner tt --out build/leak_merged
signoff sim -D merged= signoff/dac_array.toml leakage --corner ss_cold --out build/leak_unmerged_ss
signoff sim signoff/dac_array.toml leakage --corner ss_cold --out build/leak_merged_ss
signoff sim -D merged= signoff/dac_array.toml leakage --corner ff_hot --out build/leak_unmerged_ff
signoff sim signoff/dac_array.toml leakage --corner ff_hot --out build/leak_merged_ff
```

The deck runs until 43.21 ns and the LO starts at 1 ns with a 2.481 ns
period, so a run covers 17 LO cycles. The CPU time is the user time of the
whole `signoff sim` command, of which extraction and LVS take about 20 s.

| Corner | Netlist | Devices | carrier_dbc | residual_uv | fullscale_mv | CPU (min) | CPU per LO cycle (min) | Memory (GB) |
|---|---|---|---|---|---|---|---|---|
| tt | unmerged | 4851 | -28.485 | 9832 | 261.15 | 12.0 | 0.71 | 3.9 |
| tt | merged | 1559 | -28.451 | 9869 | 261.11 | 6.2 | 0.36 | 1.3 |
| ss_cold | unmerged | 4851 | +17.931 | 2614 | 0.332 | 18.2 | 1.07 | 3.9 |
| ss_cold | merged | 1559 | +17.906 | 2665 | 0.339 | 7.3 | 0.43 | 1.3 |
| ff_hot | unmerged | 4851 | -36.493 | 3916 | 261.50 | 23.4 | 1.38 | 3.9 |
| ff_hot | merged | 1559 | -36.428 | 3909 | 259.11 | 5.3 | 0.31 | 1.3 |

The carrier figures agree within 0.07 dB at every corner, and the unmerged
ones are those of the last CI run (-28.5, +17.9 and -36.5 dBc). The choke
currents of the merged runs are 0.9% higher at ss_cold and 0.7% lower at
ff_hot, as expected from the nf form.

The merged run at tt still takes about 1.2 times the schematic's 4.7
CPU-minutes for this bench (ngspice alone ran 5.8 minutes merged and 11.7
unmerged), close to the 5.2 CPU-minutes of the schematic carrying the same
capacitors (note on the carrier leakage of the extracted array). What is left
is the 9521 wiring capacitors, which the merge keeps as they are.

We have not run any bench of the whole circuit other than leakage on the
merged netlist.
