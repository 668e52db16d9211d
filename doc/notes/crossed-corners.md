# Crossed corners

The block benches (bias, lodrv, cell) ran once each at four corners that the
specification's ranges allow beyond the locked three: ss at -20 C and 1.98 V
with passives high, ff at 85 C and 1.62 V with passives low, and both process
corners with the passives at the opposite extreme (`make crossed`, recorded in
runs/crossed.md). Every block works at all four. Two figures leave their rule:

| Corner | Figure | Value | Rule |
|---|---|---|---|
| ff, 85 C, 1.62 V | binary-to-unary skew | +5.3 to +6.5 ps | 3 ps |
| ss, -20 C, 1.62 V, passives low | carrier that ignores D, weight 16 | 0.00100 unit per unit | 0.001 |

Both stay listed. The bias bench also prints a negative M2 margin (-0.14 V)
at ff, 85 C, 1.62 V, because it holds the switch sources at VDD - 1.02 V. The
cell bench at that corner, with real switches, puts them 0.28 V higher and
gives the switch source a margin of +63 mV, so the cascode stays saturated.
The M1 drain sits 16 mV under Vdsat + 0.1 V there, as it does by 11 mV at
ff_hot, and the rule is stated at ss_cold, where it holds with 56 mV.
