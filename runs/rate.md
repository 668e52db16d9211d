# Recorded runs: simulator rate and accuracy

## Tolerance on the drawn array's extraction

These runs are on the merged extraction of the drawn array, one ngspice thread
with KLU. Each default run is a run folder that `signoff sim
signoff/nahanni.toml BENCH --corner X` wrote, and each other run is a copy of
it with reltol=2e-3 added to the `.option` line of its `run.sp`, run by
`ngspice -b run.sp` with `SPICE_USERINIT_DIR` set to signoff's start-up file,
then `python3 -m nahanni.post BENCH` on the copy. A mismatch sample is the
nominal run folder with `MC_MM_SWITCH=1` and the sample's seed, as signoff
writes it. CPU time is the user time of the ngspice process; the default
leakage runs at the nominal point were not timed. The machine ran 7 to 14
other simulations meanwhile, so time points and iterations are the figures to
compare. Leakage runs on commit 0cd5a51 (13.4 LO cycles), twotone and INL on
commit 5257d59 (twotone 91.4 LO cycles).

| Bench, corner | reltol | Accepted | Rejected | Iterations | CPU (s) | Figure | Moved by |
|---|---|---|---|---|---|---|---|
| leakage, tt | 1e-3 | 4406 | 1631 | 18825 | | carrier -46.228 dBc | |
| leakage, tt | 2e-3 | 3323 | 1231 | 14346 | 243 | carrier -46.141 dBc | 0.088 dB |
| leakage, ss_cold | 1e-3 | 3805 | 1455 | 16748 | | carrier -50.741 dBc | |
| leakage, ss_cold | 2e-3 | 2924 | 1062 | 12839 | 217 | carrier -50.510 dBc | 0.231 dB |
| leakage, ss_cold sample 6 | 1e-3 | 3694 | 1362 | 16505 | 266 | carrier -49.023 dBc | |
| leakage, ss_cold sample 6 | 2e-3 | 2844 | 1006 | 12770 | 209 | carrier -48.815 dBc | 0.208 dB |
| inl, tt sample 6 | 1e-3 | operating points | | | | 0.111141 LSB | |
| inl, tt sample 6 | 2e-3 | operating points | | | 133 | 0.111141 LSB | 0 |
| twotone, tt | 1e-3 | 29339 | 11263 | 128736 | 2096 | see below | |
| twotone, tt | 2e-3 | 22054 | 8148 | 96988 | 1618 | see below | |
| twotone, ss_cold | 1e-3 | 24632 | 9749 | 111707 | 1748 | see below | |
| twotone, ss_cold | 2e-3 | 18825 | 6676 | 84423 | 1419 | see below | |

The twotone figures, default against reltol=2e-3:

| Corner | reltol | im3_dbc | im3_circuit_dbc | tone_dbfs | supply_mw |
|---|---|---|---|---|---|
| tt | 1e-3 | -49.057 | -62.035 | -12.088 | 17.149 |
| tt | 2e-3 | -49.286 | -63.071 | -12.086 | 17.162 |
| ss_cold | 1e-3 | -48.564 | -67.123 | -12.074 | 14.169 |
| ss_cold | 2e-3 | -48.491 | -66.304 | -12.075 | 14.173 |

reltol=2e-3 cuts the time points by a quarter in both benches and the CPU
time by 19 to 23% where both runs were timed. In the leakage bench the
carrier moves by 0.09 to 0.23 dB, against margins of 6.2, 10.7 and 9.0 dB to
the -40 dBc limit, so the leakage bench takes reltol=2e-3 in its own deck.
In the twotone bench the circuit's own IM3 moves by 1.0 dB at tt and 0.8 dB at
ss_cold. At tt that figure misses its -64 dBc row on the extraction with
either tolerance, so there is no margin for a tolerance to use, and twotone
keeps the default. The INL bench's operating points do not move at all, and
it also keeps the default, because its runs are short. Other options
(chgtol, gear, trtol) were not tried on the extraction.


## Step limit and tolerance on the schematic

Every run in the sections below is on commit f9900ab, at tt, on one ngspice thread with KLU.
Each bench was first run by `signoff sim signoff/nahanni.toml BENCH --corner tt`.
Its run folder was then copied under `build/rate/`, the `.tran` line or the
`.option seed=1 klu` line of its `run.sp` was edited, and the copy was run by
`ngspice -b run.sp` with `SPICE_USERINIT_DIR` pointing at the start-up file
that signoff wrote, followed by `python3 -m nahanni.post BENCH` on that folder.
CPU time is the user time of the ngspice process. The machine was shared with
other simulations (load average 7 to 16 on 8 cores), and the same fullscale
deck took 314 s in one run and 422 s in another, so CPU times differ by up to
a third from load alone. The number of accepted time points does not depend
on load, and it is the figure to compare.

## Whole circuit: fullscale bench

The fullscale bench runs 98.7 ns, which is 39.8 LO cycles.

| Step limit | Options | Time points | CPU (s) | CPU-min per LO cycle | pout_dbm | Drift (dB) |
|---|---|---|---|---|---|---|
| 10 ps (benches today) | default | 14471 | 314, 422 | 0.13, 0.18 | -1.3546 | 0 |
| none written (5 ps in effect) | default | 21175 | 377 | 0.16 | -1.3495 | +0.005 |
| 20 ps | default | 14113 | 318 | 0.13 | -1.3536 | +0.001 |
| 40 ps | default | 14131 | 295 | 0.12 | -1.3537 | +0.001 |
| 1 ns | default | 14131 | 300 | 0.13 | -1.3537 | +0.001 |
| 10 ps | reltol=1e-4 | 32745 | 709 | 0.30 | -1.3573 | -0.003 |
| 10 ps | reltol=2e-3 | 12173 | 294 | 0.12 | -1.3449 | +0.010 |
| 10 ps | method=gear | 19977 | 522 | 0.22 | -1.3524 | +0.002 |

The first row's bench was also run once by signoff itself (334 s). The default
reltol is 1e-3. With `.tran 5p T` and no step limit, ngspice limits the step to
the 5 ps print step, so leaving the limit out is the slowest of the step limits tried.

With the 10 ps run's statistics (`rusage all`), 72% of the analysis time is
device evaluation (238 of 330 s), factoring takes 12%, and the run makes 3.1
Newton iterations per time point on 5924 equations, with 3931 time points
rejected against 14471 accepted. The median step is 6.8 ps whatever the limit,
and with a 1 ns limit the longest step is 21.5 ps. The LO, CLK and data edges
set the step, not the limit.

## Twotone bench

The twotone bench runs 272.4 ns, which is 109.8 LO cycles.

| Step limit | Command | Time points | CPU (s) | CPU-min per LO cycle | im3_dbc | im3_circuit_dbc | tone_dbfs | supply_mw |
|---|---|---|---|---|---|---|---|---|
| 10 ps | signoff sim | 38370 | 797 | 0.12 | -46.791 | -52.556 | -12.049 | 13.585 |
| 1 ns | copied run folder | 36426 | 1156 | 0.18 | -46.775 | -52.474 | -12.050 | 13.586 |

The 1 ns run had the heavier load (load average 13 to 16), which is why it
took longer in CPU time with 5% fewer time points. Its figures moved by
0.02 dB (im3_dbc) and 0.08 dB (im3_circuit_dbc).

## Floor bench

The floor bench is the twotone bench with the die replaced by exact current
sources, so only the board is simulated and each run takes about a second.
These copies ran 200 ns past the bench's end, so that the same two-tone
measurement could also start 16 and 32 words after the step to the two-tone
codes instead of 7. After 7 words the figure is set by the balun's settling
(-81.2 dBc), and later it shows the numerical floor.

| Step limit | Options | Time points | Floor after 7 words (dBc) | After 16 words | After 32 words | Full scale (mV) |
|---|---|---|---|---|---|---|
| none written (5 ps) | default | 96722 | -81.2 | -111.4 | -128.6 | 276.642 |
| 10 ps | default | 49507 | -81.2 | -111.3 | -128.2 | 276.646 |
| 20 ps | default | 25975 | -81.2 | -111.7 | -125.5 | 276.614 |
| 40 ps | default | 15587 | -75.2 | -78.8 | -78.4 | 276.712 |
| 80 ps | default | 12607 | -65.6 | -65.2 | -65.5 | 276.671 |
| 1 ns | default | 12216 | -60.2 | -59.1 | -59.0 | 276.672 |
| 10 ps | reltol=1e-4 | 50369 | -81.0 | -107.6 | -112.9 | 276.635 |
| 20 ps | reltol=1e-4 | 30847 | -82.3 | -89.5 | -89.3 | 276.643 |
| 40 ps | reltol=1e-4 | 27811 | -79.3 | -81.1 | -80.7 | 276.629 |
| 1 ns | reltol=1e-4 | 27703 | -78.8 | -81.6 | -81.5 | 276.626 |
| 10 ps | reltol=2e-3 | 49506 | -81.2 | -111.3 | -128.2 | 276.646 |
| 20 ps | reltol=2e-3 | 25913 | -81.2 | -111.3 | -128.6 | 276.621 |
| 1 ns | reltol=2e-3 | 9214 | -50.9 | -50.4 | -51.3 | 276.787 |
| 10 ps | method=gear | 49568 | -81.2 | -111.3 | -128.6 | 276.733 |
| 20 ps | method=gear | 26283 | -80.5 | -95.7 | -98.4 | 277.019 |
| 40 ps | method=gear | 16494 | -62.1 | -62.8 | -63.2 | 277.320 |
| 1 ns | method=gear | 11840 | -44.2 | -44.4 | -44.4 | 278.414 |

Between the switching edges the board's smooth ringing lets the step grow, so
here the limit does bind. With the default reltol and a limit up to
20 ps the numerical floor stays under -110 dBc. It rises to -79 dBc at 40 ps
and to -59 dBc with no limit that binds, and gear is worse than trap at every
limit over 10 ps.

## Settings

We keep trap and the default reltol, and recommend a step limit of 20 ps. In
the whole circuit the limit costs almost nothing, because the edges set the
step. A 20 ps limit saves 2.5% of the fullscale bench's time points, and 1 ns
saves no more there and 5% in the twotone bench, where it moved im3_dbc by
0.02 dB. Over 20 ps, though, the floor bench's numerical floor rises to
-79 dBc and above, so a limit that binds between edges would cost accuracy in
any quieter stretch of a run. The `.tran` line must keep a step limit, since
leaving it out makes the limit the 5 ps print step and costs 46% more time
points. reltol=1e-4 costs 2.3 times the time points and CPU and moves pout by
only 0.003 dB. Gear costs 38% more time points and 1.7 times the CPU, and it is
less accurate on the board. reltol=2e-3 saves 16% of the time points and moves
pout by 0.010 dB. It kept the floor bench's floor with a 10 or 20 ps limit, but
it has not been tried on the whole circuit's two-tone figures, so we leave it.

No option is a large lever. Device evaluation at the switching edges takes
most of the time, so the cost follows the bench length in LO cycles, which is
0.12 to 0.18 CPU-minute per LO cycle on this machine under load (0.13 in the
quietest fullscale run).

## Bench lengths the fixture allows

After a code step from 128 to full scale the fixture bench (with the retuned
balun) settles to 1% in 2.5 ns, 0.3% in 19.9 ns and 0.1% in 34.7 ns. These were read
from the fixture bench's run at tt in the way its row reads 1%, against the
last LO cycle of the 80 ns after the step. The fullscale
bench waits 30 ns after its step and then measures 16 LO cycles. To 0.3%
(0.03 dB of carrier) 20 ns of settling would do, and the 8 LO cycles that the
twotone reference uses would shorten the fullscale bench from 98.7 ns to about
60 ns. The twotone bench's 12 reference words could become 9 by the same
count. Its 7 settling words leave the board's own ringing at -81.2 dBc in the
floor bench, and in the longer copy above that product falls by about 3.6 dB
per word, so 5 words would
leave about -74 dBc, 10 dB under the circuit's own IM3 budget, and 8 words
about -85 dBc. These counts hold for the board alone. The die's own settling
after a step (bias and supply kicks) has not been measured against them.
