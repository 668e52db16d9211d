# Recorded run: stress

Written by `python3 -m nahanni.record` from the log of make stress (signoff sim signoff/nahanni.toml stress --corner ff_hot),
run at 2026-12-20 12:53 UTC on commit 5a1f5db (x86_64), on the whole circuit of signoff/nahanni.toml at full scale, where the outputs swing furthest.
It finished and printed its figures.

```
stress ff_hot: max_vgs_v=2.2437, max_vgs_device=none, max_vgd_v=2.1888, max_vgd_device=none, max_vds_v=2.2437, max_vds_device=none, cascode_max_vds_v=1.125, cascode_max_vgd_v=0.52635, devices=1624, over_supply=1500, cascodes_over_limit=0
Not a sign-off. Schematic of bias_mirror, cascode_bias, lo_driver, dac_array; runs in build/stress/spec
max_vgs_v = 2.24375
max_vgs_device = xdut.xlo.xfw.xmip
max_vgd_v = 2.18876
max_vgd_device = xdut.xlo.xfw.xmtp
max_vds_v = 2.24375
max_vds_device = xdut.xlo.xfw.xmfp
cascode_max_vds_v = 1.12497
cascode_max_vgd_v = 0.526351
devices = 1624
over_supply = 1500
cascodes_over_limit = 0
```
