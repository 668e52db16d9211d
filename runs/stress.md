# Recorded run: stress

Written by `python3 -m nahanni.record` from the log of make stress (signoff sim signoff/nahanni.toml stress --corner ff_hot),
run at 2026-12-20 12:43 UTC on commit 1180b46 (x86_64), on the whole circuit with the drawn array extracted, at full scale, where the outputs swing furthest.
It finished and printed its figures.

```
stress ff_hot: max_vgs_v=2.2437, max_vgs_device=none, max_vgd_v=2.1888, max_vgd_device=none, max_vds_v=2.2437, max_vds_device=none, cascode_max_vds_v=1.125, cascode_max_vgd_v=0.52635, devices=1624, over_supply=1500, cascodes_over_limit=0
Not a sign-off. Schematic of bias_mirror, cascode_bias, lo_driver, dac_array; runs in build/stress/spec
```
