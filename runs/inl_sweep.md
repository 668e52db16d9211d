# Recorded run: inl_sweep

Written by `python3 -m nahanni.record` from the log of make inl-sweep (signoff sim signoff/nahanni.toml inl_sweep --corner tt),
run at 2026-12-20 02:54 UTC on commit 98ede28 (x86_64), on the transistor-level schematic with estimated wire loads, without mismatch.
It failed: it printed no figures.

```
inl_sweep tt: ngspice: doAnalyses: TRAN:  Timestep too small; time = 8.87286e-08, timestep = 1.25e-22: cause unrecorded., run simulation(s) aborted and 1 more; see build/signoff/nahanni.sim.inl_sweep/spec/inl_sweep/tt/run.log
Not a sign-off. Schematic of bias_mirror, cascode_bias, lo_driver, dac_array; runs in build/signoff/nahanni.sim.inl_sweep/spec
```
