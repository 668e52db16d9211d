# Recorded run: stress

Written by `python3 -m nahanni.record` from the log of make stress (signoff sim signoff/nahanni.toml stress --corner ff_hot),
run at 2026-12-22 01:54 UTC on commit 092d1b8 (x86_64), on the whole circuit of signoff/nahanni.toml at full scale, where the outputs swing furthest.
It finished and printed its figures.

```
stress ff_hot: max_vgs_v=2.1794, max_vgs_device=none, max_vgd_v=2.1447, max_vgd_device=none, max_vds_v=2.1794, max_vds_device=none, cascode_max_vds_v=0.99627, cascode_max_vgd_v=0.36927, devices=1855, over_supply=1464, cascodes_over_limit=0, vdd_ripple_mv=2.3986, vdd_bounce_mv=38.945, vddl_ripple_mv=16.795, vddl_bounce_mv=45.346, ripple_allowance_v=1.9968, over_ripple_allowance=1308, bounce_allowance_v=2.0253, over_bounce_allowance=746
Not a sign-off. Schematic of bias_mirror, cascode_bias, lo_driver; runs in build/stress/spec
max_vgs_v = 2.17943
max_vgs_device = xdut.xlo.xfw.xmin
max_vgd_v = 2.14473
max_vgd_device = xdut.xlo.xfw.xmop
max_vds_v = 2.17943
max_vds_device = xdut.xlo.xfw.xmfn
cascode_max_vds_v = 0.996273
cascode_max_vgd_v = 0.369269
devices = 1855
over_supply = 1464
cascodes_over_limit = 0
vdd_ripple_mv = 2.39859
vdd_bounce_mv = 38.9446
vddl_ripple_mv = 16.7949
vddl_bounce_mv = 45.3464
ripple_allowance_v = 1.99679
over_ripple_allowance = 1308
bounce_allowance_v = 2.02535
over_bounce_allowance = 746
```
