# Board DC feed rang after a code step

The first damped feed put a 10 uH choke in series with the 470 nH one, with no
resistor across it. In the fixture bench at tt the load's baseline then rang
at about 5 MHz (the 10 uH choke against the 100 pF DC block) and had not
settled 90 ns after the step from code 128 to full scale. The fix is the 100
ohm resistor across the 10 uH part. It carries no DC, so the outputs still sit
at VDD, and at the carrier the 470 nH choke keeps the feed far above the 100
ohm load (the full-scale carrier moves by 0.07 dB). The fixture bench now
settles to 1% of full scale in 7.4 ns.
