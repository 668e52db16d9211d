# Recorded run: stress

Written by `python3 -m nahanni.record` from the log of make stress (signoff sim signoff/nahanni.toml stress --corner ff_hot),
run at 2026-12-21 01:46 UTC on commit b083b6f (x86_64), on the whole circuit of signoff/nahanni.toml at full scale, where the outputs swing furthest.
It finished and printed its figures.

```
stress ff_hot: max_vgs_v=2.2515, max_vgs_device=none, max_vgd_v=2.1951, max_vgd_device=none, max_vds_v=2.2515, max_vds_device=none, cascode_max_vds_v=1.2119, cascode_max_vgd_v=0.67882, devices=1624, over_supply=1348, cascodes_over_limit=0
Not a sign-off. Schematic of bias_mirror, cascode_bias, lo_driver, dac_array; runs in build/stress/spec
max_vgs_v = 2.25153
max_vgs_device = xdut.xlo.xfw.xmip
max_vgd_v = 2.19515
max_vgd_device = xdut.xlo.xfw.xmtp
max_vds_v = 2.25153
max_vds_device = xdut.xlo.xfw.xmfp
cascode_max_vds_v = 1.21194
cascode_max_vgd_v = 0.678824
devices = 1624
over_supply = 1348
cascodes_over_limit = 0
```
