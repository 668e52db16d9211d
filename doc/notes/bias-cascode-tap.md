# Cascode bias tap too low at ss_cold

The first sizing of the triode device at the bottom of the cascode_bias stack (one M1 unit, W = 3 um, L = 2 um) put the replica M1 drain at 0.354 V at ss_cold. That left 0.024 V of margin over Vdsat1 + 0.1 V, against the 0.40 V target. The tap voltage of a triode device scales roughly with its L/W, and one unit was simply too strong for the 72 uA it carries. We lengthened it to L = 2.4 um, which brings the M1 drain to 0.399 V and the margin to 0.069 V at ss_cold. The bias bench showed it at ss_cold, and tt and ff_hot keep larger margins (0.10 V and 0.14 V).
