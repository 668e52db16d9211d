# Recorded run: stress

Written by `python3 -m nahanni.record` from the log of make stress (signoff sim signoff/nahanni.toml stress --corner ff_hot),
run at 2026-12-20 12:36 UTC on commit f07ead3 (x86_64), on the whole circuit with the drawn array extracted, at full scale, where the outputs swing furthest.
It failed: it printed no figures.

```
stress ff_hot: ngspice: exit code -9; see build/stress/spec/stress/ff_hot/run.log
Not a sign-off. Schematic of bias_mirror, cascode_bias, lo_driver; runs in build/stress/spec
```
