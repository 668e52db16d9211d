# Leakage deck on the extracted array

The first leakage run on the extracted array (`signoff sim
signoff/dac_array.toml leakage --corner tt`, with benches/leakage.sp) stopped
before the transient with ".ic syntax error" on the first .ic of a cell flop.
The start file loads every flop by its schematic name, for example
v(xdut.xarr.xt1.xfc.m). The extracted array is one flat subcircuit whose
inner nets are named xt1_xfc_m, and signoff rewrites such names only for a
cell placed at the top of the deck. A small deck with the array there as xdut
showed .ic v(xdut.xt1.xfc.m) rewritten to v(xdut.xt1_xfc_m), while the
leakage deck reaches the array through nahanni_tx as xdut.xarr and keeps its
names. ngspice 45 stops on an .ic of a node that does not exist.

A plain ngspice run showed what it stops on: an .ic that names a missing node
and also holds a parameter ({vddl}) is a syntax error, while one with plain
numbers draws only a warning and the node is skipped. The start file that
`python3 -m nahanni.stimulus` writes therefore names every flop node twice,
as in the schematic (v(xdut.xarr.xt1.xfc.m)) and as in the flat netlist
(v(xdut.xarr.xt1_xfc_m)), with 1.8 V and 0 V as levels. The same deck then
runs on the schematic and on the drawn array, and the choke check at t = 0
still fails a run whose flops did not start at code 128.
