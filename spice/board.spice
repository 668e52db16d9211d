* Nahanni-TX board fixture: pads, bond wires, damped DC feed, DC blocks, lattice balun, 50 ohm

* Q of 30 at the carrier for every board L and C
.param board_fc=403e6 board_q=30
.param board_w='2*3.141592653589793*board_fc'
* The four balun elements are solved together so that each die output, with
* its own 0.6 pF of array and wire, sees 100 ohm at 0 degrees through its pad
* and bond wire. Z0 alone fixes only the 200 ohm across both outputs, because
* the lattice holds their common mode only through losses and detuning.
.param balun_lser=40.1n balun_cser=3.84p balun_csh=3.12p balun_lsh=35.7n

.subckt nahanni_board DIE_P DIE_N VBRD RF
* pads and bond wires
cpadp DIE_P 0 0.3p
cpadn DIE_N 0 0.3p
lbondp DIE_P bp 1n
lbondn DIE_N bn 1n

* DC feed: 470 nH chokes, 1 ohm DCR, Q 30 from their shunt loss
xfeedp VBRD bp board_feed
xfeedn VBRD bn board_feed

* DC blocks
cblkp bp cp 100p
cblkn bn cn 100p

* lattice balun around Z0 = 100 ohm, so 50 ohm at RF looks like 100 ohm per side
lser cp s1 {balun_lser}
rser s1 RF 'board_w*balun_lser/board_q'
cser cn s2 {balun_cser}
rcser s2 RF '1/(board_w*balun_cser*board_q)'
csh cp s3 {balun_csh}
rcsh s3 0 '1/(board_w*balun_csh*board_q)'
lsh cn s4 {balun_lsh}
rlsh s4 0 'board_w*balun_lsh/board_q'
rload RF 0 50
.ends nahanni_board

* One side of the DC feed. The 470 nH choke and the 100 pF block ring near
* 23 MHz after a code step, so a 10 uH choke with a parallel resistor sits in
* series: it carries the DC and damps the ring, and at the carrier the 470 nH
* part keeps the feed far above the 100 ohm load.
.subckt board_feed SUPPLY OUT
vmeter SUPPLY m 0
ldamp m d1 10u
rdamp m d1 100
lchoke d1 d2 470n
rdcr d2 OUT 1
rqloss d1 OUT 'board_w*470n*board_q'
.ends board_feed
