# Carrier that ignores D came from the flop outputs

Every cell of the first cut made about 0.005 unit of carrier per unit of weight whatever its data. The cell testbench measures it on held-data cells, one with D = 1 and one with D = 0 for each weight, as the even part (A1 + A0)/2 of their complex carriers. By symmetry the even part is zero when the SP side and the SN side of a cell are the same circuit, so we looked for what differs between them.

The only difference is where each multiplexer's inputs come from. The SP multiplexer takes Q of flop A and QN of flop B, the SN multiplexer QN of flop A and Q of flop B. In the first flop, Q was the slave's own loop inverter, loaded by the keeper and by the QN inverter, while QN was a second inverter after Q that drove nothing else. A held one therefore reached the multiplexer from a different node with D = 1 than with D = 0, and the switch edges moved with D by a few picoseconds, which is a carrier that does not follow D.

The flop now has two equal output inverters, Q from the slave node s and QN from the loop node t, each driving one multiplexer input and nothing else. The cell testbench at tt (signoff sim of the cell bench, runs of this change) gives:

| Even part per unit of weight (tt) | weight 16 | weight 1 |
| --- | --- | --- |
| old flop, new switch driver | 0.0054 | 0.0048 |
| new flop, old switch driver | 0.0007 | 0.00006 |
| new flop, new switch driver | 0.00059 | 0.00046 |

The old flop with the new driver keeps the first cut's 0.0054, so the driver changes did not remove it. What is left changes sign and size with the corner and with the strength of the flop's output inverters. Doubling them brought tt to 0.00006 but ss_cold to 0.0014, and a slave written on both sides through two pass gates gave 0.0014 at ss_cold, so both were taken back. With the present flop the worst weight gives 0.00100 at ss_cold, on the limit of the 0.001 rule, and that case is listed as open.
