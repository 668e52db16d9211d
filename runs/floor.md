# Recorded run: floor

Written by `python3 -m nahanni.record` from the log of make floor (signoff sim signoff/nahanni.toml floor --corner tt),
run at 2026-12-20 11:45 UTC on commit b312ba7 (x86_64), on the twotone bench with the die replaced by exact current sources.
It finished and printed its figures.

```
floor tt: fullscale_mv=278.11, tone_dbfs=-12.074, floor_dbc=-86.816
Not a sign-off. Configured netlists; runs in build/signoff/nahanni.sim.floor/spec
```
