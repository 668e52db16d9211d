# Flop A late on slow silicon

On the drawn array's merged extraction, the retime bench (the whole circuit,
codes 255, 0, 0, 255, 255, 0 after code 128) showed flop A of every cell
missing the LO falling edge that the word timing names. At ss_cold and at ss,
1.62 V, 0.5 C it took every changing bit one LO period late, 68 of the 114
cell-words. At ss, 1.62 V, 10 C it took 30 of them on time but settled up to
337 ps inside the LO-high half that selects it, so the switches saw the word
at no LO edge. Flop B and the capture flop C met their own edges. These runs
were made on the layout of commit 70dc22a. The two-tone IM3 at ss, 1.62 V,
0.5 C still read -48.30 dBc, because a delay of one whole LO period is the
same for every word.

The cause is the master latch of the retiming flop. Its keeper was an
always-on inverter of 0.42/2 devices (an earlier fix, design note on the
retiming flop keeper too strong at ss_cold). The pass gate had to overdrive
it, and its two long gates put about 15 fF on mb, which a 0.42/0.15 nfet
drives. At ss_cold QC reached flop A only 205 ps before the LO fell, the
master node rose too slowly for mb to switch, and the keeper restored the
old value. Flop C has the same latch, so QC itself came late, 0.8 to 1.0 ns
after the LO rising edge. Shorter keepers (L of 0.5 and 1 um) were tried in
a run with ideal supplies and the extraction's wire loads. They made the
pass gate lose the fight outright, so flop C lost 24 of the 68 changes.

In the same harness the old flop at ss, 1.62 V, 10 C gave a two-tone IM3 of
-46.08 dBc, and the circuit's own IM3 with the stimulus taken off fell from
about -68 to -53.7 dBc. Where the window falls depends on the edges of CLK
and the data, so the row holds flop A at three temperatures.

Each latch's keeper is now clocked. A minimum-size pair (MG in the master,
MH in the slave) is stacked on a minimum-size keeper inverter and is off
while the latch's pass gate is on, so nothing fights the pass gate and mb
carries about 1 fF of keeper gate. On the extraction of commit 092d1b8 the
retime bench reads no miss at ss, 1.62 V and -20, 0.5 and 10 C. Flop A
crosses 384 to 389 ps after its LO falling edge and is settled 592 to 599 ps
before the LO rising edge that selects it, and QC arrives 431 to 435 ps ahead
of flop A's edge. Flop B's
hold against the next capture is unchanged (393 ps at ff_hot in the cell
testbench, 394 ps before), because the word clock sets when QC moves.

The cost is four more small gates per flop on LO and LOB. The drawn LO and
LOB lines carry 264 and 263 fF of wiring (245 and 226 fF before), and the
twotone bench's supply power at tt rose from 17.84 to 17.97 mW against the
18 mW budget (run of commit 092d1b8).
