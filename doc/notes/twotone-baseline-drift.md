# Two-tone floor limited by the board's baseline drift

The floor bench (the twotone bench with the die replaced by exact current
sources) first read -69.6 dBc at tt, flat across every bin near the carrier
and unchanged when the time step went from 10 ps to 1 ps. The cause was not
numerical. The step from the full-scale reference to the two-tone codes
leaves the DC blocks charged, and the damped feed lets the load's baseline
drift by about 4 mV over the 158.8 ns record. The FFT sees that drift as a
step at the record's ends and spreads it over every bin. The spectrum now
takes off the straight line through the record's two end samples before the
FFT, which leaves a periodic record untouched. The floor is now -89.8 dBc.
