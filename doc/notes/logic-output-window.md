# Routed logic misses the cells' data window

The logic's outputs must change inside the cells' LO-high half period, which
leaves a window of about 1.0 ns for the CLK-to-output delay once the LO
driver's own spread (0.25 ns at ff_hot to 0.40 ns at ss_cold) and the flops'
setup and hold are taken off. The routed logic in the stock flow has a
CLK-to-output delay of 2.2 ns at the slow corner and 0.6 ns at the fast one,
so no single CLK-to-LO_IN phase fits both. With the window centred the flow
ends with -0.44 ns of setup slack at the slow corner and -0.53 ns of hold
slack at the fast one. The fix needs a change of architecture: clock the
output register from the LO side (LO divided by two), so the path to the
cells is a flop and a wire with no clock tree in it.
