# Recorded run: stress

Written by `python3 -m nahanni.record` from the log of make stress (signoff sim signoff/nahanni.toml stress --corner ff_hot),
run at 2026-12-21 08:47 UTC on commit 741aa1d (x86_64), on the whole circuit of signoff/nahanni.toml at full scale, where the outputs swing furthest.
It finished and printed its figures.

```
stress ff_hot: max_vgs_v=2.1946, max_vgs_device=none, max_vgd_v=2.1547, max_vgd_device=none, max_vds_v=2.1946, max_vds_device=none, cascode_max_vds_v=0.99812, cascode_max_vgd_v=0.37737, devices=1627, over_supply=1350, cascodes_over_limit=0, vdd_ripple_mv=2.2276, vdd_bounce_mv=50.601, vddl_ripple_mv=13.278, vddl_bounce_mv=58.627, ripple_allowance_v=1.9933, over_ripple_allowance=1308, bounce_allowance_v=2.0386, over_bounce_allowance=505
Not a sign-off. Schematic of bias_mirror, cascode_bias, lo_driver; runs in build/stress/spec
max_vgs_v = 2.19461
max_vgs_device = xdut.xlo.xfw.xmip
max_vgd_v = 2.15472
max_vgd_device = xdut.xlo.xfw.xmop
max_vds_v = 2.19461
max_vds_device = xdut.xlo.xfw.xmfp
cascode_max_vds_v = 0.998116
cascode_max_vgd_v = 0.377368
devices = 1627
over_supply = 1350
cascodes_over_limit = 0
vdd_ripple_mv = 2.22761
vdd_bounce_mv = 50.601
vddl_ripple_mv = 13.2782
vddl_bounce_mv = 58.6268
ripple_allowance_v = 1.99328
over_ripple_allowance = 1308
bounce_allowance_v = 2.03863
over_bounce_allowance = 505
```
