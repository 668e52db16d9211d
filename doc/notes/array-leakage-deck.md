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

The drawn array's configuration therefore runs benches/leakage_drawn.sp. It
is the same deck with benches/start_code128_drawn.spice, which
`python3 -m nahanni.stimulus` writes beside the schematic start file with the
flat names (v(xdut.xarr.xt1_xfc_m)). Every whole-circuit bench of
signoff/nahanni.toml will need the same start file once the extracted array
replaces the schematic there.
