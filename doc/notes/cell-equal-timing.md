# Switch drivers with equal timing in every weight

The first cut's binary cells crossed 43 to 70 ps ahead of the unary cells, and the weight-1 cell crossed near 1.0 V so its common node collapsed at every LO edge. Its single pull-down device was the same in every weight, so its charge made a larger first step on a small binary gate.

The driver now has 17 slices in every weight, each a 0.42/0.15 pull-up, a 0.42/0.15 pull-down and a 0.42/12 footer. The wt slices that drive the switch gate scale with the weight, and the 17 - wt others drive a dummy node loaded with one switch finger's gate per slice, so the buffer sees the same load in every cell and each slice the same load. Without the dummy gates the dummy slices switch faster than the real ones, and their Miller charge on the buffer output made the weight-1 cell 12 ps late at tt. Half a finger per slice left 3.5 ps at ss_cold. Loading the buffer with 17 pull-downs dropped the crossing to half of VDDL (skew +20 ps, common node dip 300 mV at tt), so the buffer's pull-down went from 0.42 to 1.26 um, which brings the crossing back to 90% of VDDL. A 2.1 um pull-down put the crossing at 94% but made the binary cells 5.8 ps early at tt.

| Cell testbench | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| worst binary-to-unary skew (ps) | -1.25 | -1.77 | see the cell row of the README |
| SP/SN crossing, weight 16 and 1 (fraction of VDDL) | 0.900, 0.902 | 0.923, 0.926 | |
| common node dip, weight 16 and 1 (mV) | 46, 37 | 32, 21 | |
| array VDDL power (mW) | 4.86 | 3.81 | |

The array's VDDL power is 4.86 mW at tt, over the 4 mW that the plan allows it. Most of it is the switch gates themselves and the buffer outputs, which now carry 17 pull-downs each. A lighter dummy load saves 0.4 mW but misses the 3 ps skew rule at ss_cold, so the overrun is listed. The supply row is not at risk (the whole die was 13.6 mW before this change).

The drawn array needs shorter footers (L = 4) and more slices than the weight on the binary cells' switch gates, for wiring that the schematic does not carry. Those sizes were tried and taken back, because on the schematic they break the crossing and skew rules of this note (notes on cell logic too weak for its drawn wiring and on binary cells late on their drawn switch gate wiring).
