# Retiming flop keeper too strong at ss_cold

The first retiming flop used minimum pass gates (0.42/0.15 for both devices) against keeper inverters of 0.42/1. In the cell testbench at ss_cold the master node of flop A stopped at 0.62 V with D high, below the master inverter's threshold, so the flop never took a one and the carrier polarity was wrong in 7 of 14 half periods. The cause is the ratio fight: at −20 °C on the slow corner the PMOS half of the pass gate barely outdrives the keeper NMOS, while the NMOS half stops conducting once the node rises a threshold below VDDL. We lengthened every keeper to L = 2 and doubled the pass-gate PMOS to 0.84, and the flop now loads correctly at all three corners.
