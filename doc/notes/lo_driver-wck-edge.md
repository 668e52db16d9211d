# A fast WCK edge skewed the unary switches

The first word clock flop was a retiming flop clocked by LO, with a 3/1 and
12/4 um buffer. The capture flop then took the word 4.80 ns after CLK at
ss_cold, past the 4.5 ns end of the logic's window. A flop three times as wide
on its CK-to-Q path, clocked from the LO driver's third stage, and a 4/2 and
24/12 um buffer brought the capture to 4.33 ns, but the cell testbench then
put the unary cell 4.5 ps behind the binary cells at tt and 7.4 ps at
ss_cold, where it had been within 1.8 ps. The same wide flop with the old
buffer gave -1.1 and -1.7 ps, so the skew follows WCK's edge rate (95 ps
against about 200 ps) and not the capture time. The path by which the edge
reaches the switches was not isolated.

The wide flop stays, clocked from the final LO and LOB, and the buffer is back
to 3/1 and 12/4 um (WCK edges near 200 ps). The capture comes at 4.24 ns at
tt and 4.43 ns at ss_cold, and the skew is back to -1.1 and -1.7 ps (cell
testbench, commit 1e72dc8).
