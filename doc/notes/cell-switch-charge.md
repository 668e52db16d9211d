# Switch charge did not scale with the cell weight

The leakage testbench at tt without mismatch put the carrier at code 128 at −33.2 dBc (5.75 mV against a 263 mV full-scale carrier), where an ideal DAC leaves one LSB (−48.1 dBc). The cause was the switch pair. Every cell had the unary switch (24 µm in 16 fingers) and the same driver, while the current source and the cascode M4 scaled with the weight. In a binary cell the large drain capacitance on DP and DN was charged through a small M4 by a small current, so the cell's output lagged far behind the unary cells. That error follows the sign of D and has about the same size in every cell, so it adds as (2D − 1) times a fixed amount instead of the weight. At code 128 eight cells are on and eleven are off, which leaves about three cells' worth at the carrier.

The cell testbench now holds D at 1 and at 0 in one weight-16 and one weight-1 cell and takes the complex carrier of each differential output current, in units of one unit's square-wave carrier (4 · 18 µA / π). Writing each cell's odd part (A1 − A0)/2 as the weight times a common gain plus a fixed term gives the charge that does not scale. The even part (A1 + A0)/2, the carrier that ignores D, stayed small before and after the fix.

| Figure (tt) | Before | After |
| --- | --- | --- |
| odd part, weight 1 (units) | −0.44 − 0.69j | 0.78 − 0.61j |
| common gain per unit | 0.79 − 0.66j | 0.69 − 0.68j |
| fixed term (units) | 1.23 | 0.11 |
| even part, weight 16 / weight 1 (units) | 0.08 / 0.015 | 0.09 / 0.003 |
| leakage carrier at code 128 | −33.2 dBc | −49.4 dBc |

The switch pair now has one 1.8 µm finger per unit (W = 1.8 · wt, nf = wt). We did not keep 1.5 µm fingers because the weight-4 switch (6 µm total) lands in the broken 5 to 7 µm bin (see the note on narrow switch fingers), while 1.8 µm gives 1.8, 3.6, 7.2, 14.4 and 28.8 µm, all of which pass a plain ngspice run at the three corners. The final driver stage is sliced the same way. It has one 0.42 µm pull-up per switch finger (mult = wt) plus 17 − wt dummy pull-ups whose drains go nowhere, so the buffer sees 17 slices in every cell. The pull-down is one 0.42/0.15 switch in series with a bank of 0.42/12 footers, one per finger (mult = wt), whose gates sit at VDDL. Slicing the pull-down switch too, with dummies, loaded the buffer so much that the crossing fell to half of VDDL and the array's VDDL power went past 3 mW.

| Figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| SP and SN crossing (fraction of VDD) | 0.925 | 0.887 | 0.937 |
| common node dip (mV) | 12.2 | 32.8 | 17.8 |
| switch source margin (mV) | +206 | +15 | +398 |
| binary-to-unary skew (ps) | −51.8 | −69.9 | −43.0 |
| array VDDL power (mW) | 2.29 | 1.78 | 2.87 |
| fixed term (units) | 0.11 | 0.21 | 0.07 |

The binary cells now switch 43 to 70 ps early. The single pull-down switch is the same in every cell, so its overlap and junction charge pulls a binary cell's small switch gate down further at the start of the fall than it pulls the unary gate, and with the crossing near the top of the swing that first step sets the timing. This is a timing error in proportion to the weight, so it gives the binary cells a phase error against the unary cells and will show as code-dependent error in the two-tone and INL testbenches. Removing it needs a pull-down that scales with the weight without adding buffer load, for example pull-down slices driven from a second, slow buffer.
