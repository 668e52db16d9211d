# LO driver: LO duty cycle

With balanced rails the LO high time on the lodrv bench was 1276 ps at tt against the 1240.7 ps half period, because the chain's rising and falling delays differed by 35 ps. Stage 1 sets most of this since it is the smallest stage and drives both rails. Changing its rise and fall delays moves the duty of LO and LOB together and leaves the skew alone, so we trimmed its size there (3.6/11.4 um, about 11 fF on LO_IN). The LO high time is now 1233 ps at tt, 1251 ps at ss_cold and 1230 ps at ff_hot, within 0.5% of 50% at every corner.
