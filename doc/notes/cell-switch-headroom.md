# Switch source headroom at ss_cold

With a 16 µm switch in every cell (1 µm per unit of the unary cell), the cell testbench at ss_cold put the switch sources at 0.549 V. The rule asks for the M1 drain plus Vdsat2 plus 0.05 V, which came to 0.389 + 0.131 + 0.05 = 0.570 V, so the margin was −20 mV, and the common node also dipped another 44 mV at each LO edge. The cause is the switch overdrive at 288 µA under the cold slow corner's threshold with 0.55 V of body bias. A 32 µm switch gave +19 mV but pushed the array's VDDL power at tt to 2.57 mW, over the 2.5 mW budget, because the switch gates are most of the driver load. We settled on 24 µm in 16 fingers of 1.5 µm, which gave +7 mV at ss_cold and about 2.0 mW at tt. The switch now has 1.8 µm per unit (28.8 µm in the unary cell) and the binary cells' switches are scaled down with the weight, which gives +15 mV at ss_cold and 2.29 mW at tt.
