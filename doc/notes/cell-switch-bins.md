# Narrow switch fingers fall into a broken model bin

The first switch sizing used 0.5 µm per unit at L = 0.15, with dummy switches of nf = 17 − wt to pad the binary cells. The weight-4 cell's dummy (6.5 µm in 13 fingers) landed in the nfet_01v8 bin for 5 to 7 µm total width, whose size-dependent parameters go negative (u0, pclm, drout) when the fingers are that narrow, and ngspice aborted the cell testbench at tt. A sweep of single devices showed the same failure for 0.42 to 0.84 µm fingers whenever the total width falls in that bin, and for 0.75 µm fingers at 8 and 9 fingers. Fingers of 1 µm at L = 0.15 pass at every finger count the array uses, so the switches went to 1 µm fingers and later to 1.5 µm in 16 fingers, which also pass. Once the switch scaled with the weight, 1.5 µm fingers put the weight-4 switch at 6 µm, back in the broken bin, so the fingers are now 1.8 µm. Single-finger 0.42 µm devices at L = 0.15 and up to 16 µm long pass, but multi-finger 0.42 µm devices fail, so the driver slices are single fingers with mult. Note that signoff runs ngspice with the model check turned off, so a device in such a bin would run there with nonsense parameters instead of stopping. Any new device below 1 µm per finger at L = 0.15 to 0.18 should be checked with a plain ngspice run first.
