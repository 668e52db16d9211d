# The output-cascode fault did not reach the drawn array

Once the whole circuit's configuration gave dac_array its layout key, every
bench simulated the merged extraction of the drawn array instead of the cell
schematic. The planted fault that puts the output cascodes' gates on their
own drains patched only `xschem/dac_cell.sch`, and its build step was
`make netlist`. The netlist that the benches simulate did not change, so
model_inl would have read its clean value and the faults check would have
failed the whole run.

Rebuilding the layout is not enough on its own. The array's script takes
every device and its size from the cell netlist, but it draws the cascode
gate bar across both halves of the stack and contacts it in the middle to
the VDD bus whatever net the netlist gives the gates. The patched layout
would then have failed LVS against the patched schematic and still
simulated healthy cascodes.

## Fix

The fault's patch now changes the tile's drawing too. The gate bar is split
in the middle, and each half is contacted to its own output strap on
metal1, so M4P's gates sit on OUTP and M4N's on OUTN in the drawing. The
fault's build is `make netlist layout merged`, which redraws the array from
the patched netlist, extracts it and merges its fingers.

In a scratch copy with the patch applied, the merged extraction has all 38
output cascodes with their gates on their own output, and the model bench on
it (`signoff sim signoff/nahanni.toml model --corner ss_cold`, commit
5257d59, extracted array) reads:

| Figure | With the fault |
|---|---|
| inl_rf_lsb | 2.15 LSB (row limit 0.6) |
| compression_pct | -4.20 |
| phase_excursion_deg | 1.14 |
| acpr_db | -39.9 dB |
| im3_dbc | -43.8 dBc |

So model_inl fails on the drawn array, as it did on the schematic (1.54 LSB
there). In the CI run of commit bb232b8, with the wider multiplexers and the
reworked decoupling, the fault's own run read 1.86 LSB against a clean
0.023 LSB at ss_cold.
