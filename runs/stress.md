# Recorded run: stress

Written by `python3 -m nahanni.record` from the log of make stress (signoff sim signoff/nahanni.toml stress --corner ff_hot --schematic),
run at 2026-12-20 12:19 UTC on commit 569019c (x86_64), on the transistor-level schematic at full scale, where the outputs swing furthest.
It failed: it printed no figures.

```
stress ff_hot: ngspice: IC on non-existent node - xdut.xarr.xt1_xfc_m, ignored, IC on non-existent node - xdut.xarr.xt1_xfc_s, ignored and 112 more; see build/stress/spec/stress/ff_hot/run.log
Not a sign-off. Schematic of bias_mirror, cascode_bias, lo_driver, dac_array; runs in build/stress/spec
```
