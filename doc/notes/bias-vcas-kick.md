# VCAS kick with MIM decoupling alone

With 20 pF of cap_mim_m3_1 on VCAS and nothing else, the bias bench showed a VCAS kick of 2.3 mV at tt and 2.5 mV at ff_hot when the switch sources step by 0.2 V in 50 ps. The gate-drain overlap of the 255 cascode units (765 um of width) couples about 50 fC per step into VCAS, so the node needs about 50 pF more for a 1 mV kick. That much more MIM would take some 25,000 um2, far too much for a bias line. We added an nfet_01v8 gate capacitor (W = 3600 um, L = 2 um, about 60 pF) drawn under the MIM, and the kick dropped to 0.61 mV at tt and ff_hot and 0.69 mV at ss_cold.

An early version of the bench held the switch-source stand-in at 0.60 V at every corner. At ff_hot that left the replica cascode in triode (VDS near 0.1 V), which raised its gate-drain capacitance and tripled the kick. The stand-in now follows VDD - 1.02 V, which is 0.60 V at ss_cold as in the headroom table.
