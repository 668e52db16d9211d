# Dummy switch gates did not match the binary cells' timing

To give every switch driver the same load, the first cell padded SP and SN with a dummy nfet of 17 − wt units whose drain and source sat on the common node. In the cell testbench at tt the weight-1 cell's SP and SN crossing came 20 to 22 ps after the weight-16 cell's, and tying the dummies to VSS instead changed little. The cause is that a dummy takes its channel charge from the common node, which in a binary cell is held only by its own small current, so the node dips and the still-high gate sees more channel charge and falls later. We now use the unary cell's switch pair in every cell, so each driver sees the same devices and the channel charge comes through M4 from the output as it does in a unary cell. What is left comes from the binary cell's common node sitting higher (less current through the same switch), and the driver's asymmetry trades it between corners: a higher crossing makes the binary cell late, a lower one early. With a 6 µm pull-up and a 0.42/0.4 pull-down the weight-1 cell is 2.6 ps late at tt and 4.8 ps early at ss_cold, so the aim of well under 1 ps is still missed. Closing it needs the binary cells' common node at the unary voltage, for example switches scaled with the weight and padded by dummies fed from a stiff node.
