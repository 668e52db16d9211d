# Recorded run: floor

Written by `python3 -m nahanni.record` from the log of make floor (signoff sim signoff/nahanni.toml floor --corner tt),
run at 2026-12-20 02:12 UTC on commit df5bcc4 (x86_64), on the twotone bench with the die replaced by exact current sources.

```
floor tt: fullscale_mv=271.86, tone_dbfs=-12.041, floor_dbc=-90.01
Not a sign-off. Configured netlists; runs in build/signoff/nahanni.sim.floor/spec
```
