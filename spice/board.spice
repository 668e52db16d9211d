* Nahanni-TX board fixture: pads, bond wires, damped DC feed, DC blocks, lattice balun, 50 ohm

* Q of 30 at the carrier for every board L and C
.param board_fc=403e6 board_q=30
.param board_w='2*3.141592653589793*board_fc'
.param balun_l=39.5n balun_c=3.95p
* die output capacitance per side (array drains, wires, pad) absorbed by the balun
.param die_cout=0.9p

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

* lattice balun, Z0 = sqrt(L/C) = 100 ohm, so 50 ohm at RF looks like 100 ohm per side
.param rl_series='board_w*balun_l/board_q'
.param rc_series='1/(board_w*balun_c*board_q)'
.param c_shunt='balun_c - die_cout'
.param l_shunt='balun_l/(1 + (board_w)^2*balun_l*die_cout)'
lser cp s1 {balun_l}
rser s1 RF {rl_series}
cser cn s2 {balun_c}
rcser s2 RF {rc_series}
csh cp s3 {c_shunt}
rcsh s3 0 {rc_series}
lsh cn s4 {l_shunt}
rlsh s4 0 'board_w*l_shunt/board_q'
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
