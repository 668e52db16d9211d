# LO driver: LO/LOB skew from rail imbalance

After the edges were fixed, the lodrv bench showed 10.3 ps of LO/LOB crossing skew at ss_cold and 8.5 ps at tt, against 5 ps. The LO rising crossing came early and the falling crossing late, so the two rails had different duty distortion rather than a plain delay offset. The cause is that the LO rail has an always-on pass gate where the LOB rail has its stage 2 inverter, so for the same LO_IN edge the two rails see their pull-ups and pull-downs in shifted order. Each stage's difference between rising and falling delay then enters the skew with alternating sign, and the stages near the output count twice. The pass gate also passed rising edges slowly with its first 3:1 sizing. We widened the pass gate pfet to 22.5 um, added a cross-coupled pair at the outputs, and trimmed the stage 4 pfet, which is the most sensitive knob (10 um more moves the ss_cold skew by about 8 ps). The lodrv bench now gives 1.5 ps at ss_cold, 2.3 ps at tt and 3.6 ps at ff_hot.
