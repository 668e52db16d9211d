# LO driver: slow rising edges at ss_cold

The first sizing of the LO driver used a pfet to nfet width ratio of 2.25 in every stage and a last stage of 36/80 um. On the lodrv bench at ss_cold the LO rising edge took 108 ps (10 to 90%) while the falling edge took 66 ps, so the 80 ps edge target was missed on rising edges only. The pfet loses more drive than the nfet at the ss corner and -20 C, so a ratio tuned for tt leaves the pull-up far behind. We raised the ratio to about 3.2 in every stage and grew the last stage to 56/180 um, which puts it at a fan-out near 2.4 into the 0.4 pF load. The rest of the chain was scaled by the same factor to keep each stage near a fan-out of 3. The lodrv bench now gives 66 ps rising and 53 ps falling at ss_cold, with 3.5 mW from VDDL at tt.
