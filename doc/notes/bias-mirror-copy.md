# Unit current low at ss_cold

The first mirror sizing (reference pair W = 12 um, L = 2 um, PMOS W = 48 um, L = 1 um) gave a replica unit current of 17.05 uA at ss_cold, 5% below 18 uA. The NMOS copy runs with its drain at the PMOS diode voltage, only 0.33 V at ss_cold, while the reference diode sits at 0.90 V, so channel-length modulation and the edge of saturation cut the copy. The short PMOS added its own VDS error between the diode and the outputs. We widened and lengthened the NMOS pair to W = 48 um, L = 4 um and moved the PMOS to W = 96 um, L = 2 um. The bias bench now gives 17.60 uA at tt, 17.25 uA at ss_cold and 17.85 uA at ff_hot. About 1.2% of what is left is the 1 Mohm across the reference source, and the rest at ss_cold is still the low drain voltage of the copy.
