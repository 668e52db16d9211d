# Dummy switch gates did not match the binary cells' timing

To give every switch driver the same load, the first cell padded SP and SN with a dummy nfet of 17 − wt units whose drain and source sat on the common node. In the cell testbench at tt the weight-1 cell's SP and SN crossing came 20 to 22 ps after the weight-16 cell's, and tying the dummies to VSS instead changed little. The cause is that a dummy takes its channel charge from the common node, which in a binary cell is held only by its own small current, so the node dips and the still-high gate sees more channel charge and falls later. The next cell used the unary cell's switch pair and driver in every cell, which brought the skew to 2.6 ps late at tt and 4.8 ps early at ss_cold, but left the switch charge independent of the weight (see the note on switch charge). The switches and driver slices now scale with the weight, and the skew is back to 43 to 70 ps early, for the reason given in that note.
