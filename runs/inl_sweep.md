# Recorded run: inl_sweep

Written by `python3 -m nahanni.record` from the log of make inl-sweep (signoff sim signoff/nahanni.toml inl_sweep --corner tt),
run at 2026-12-20 11:54 UTC on commit 75880b7 (x86_64), on the transistor-level schematic with estimated wire loads, without mismatch.
It finished and printed its figures.

```
inl_sweep tt: inl_lsb=0.00050315, inl_worst_code=240, inl_superposed_lsb=0.0004966, superposition_error_lsb=9.2063e-05, dnl_lsb=0.00059606, repeat_error_lsb=0
Not a sign-off. Schematic of bias_mirror, cascode_bias, lo_driver, dac_array; runs in build/signoff/nahanni.sim.inl_sweep/spec
```
