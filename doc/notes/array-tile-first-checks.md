# First checks of the cell tile

The first runs of the tile script (`make layout`, then `signoff run
signoff/dac_array.toml --only drc,lvs,pex`) found the faults below. Each was
fixed in `layout/dac_array.py`, and no rule or deck was changed. The run on
commit 24870ca passed DRC and LVS.

| Failure | Cause | Fix |
|---|---|---|
| LVS: VDDL pieces with 380 pfet bodies on nets of their own | each logic rail reached only its own metal4 line, and the lines of one tile were never joined | one metal3 line at each tile edge joins every VSSL line, one at the other edge every VDDL line |
| LVS: COM open in the binary tiles; metal1 spacing at the end of the second COM strap at weight 4 | the two COM straps were linked at 3 µm each side of the middle, beyond the short straps of the small weights | links 0.6 µm from the middle, inside every weight's straps |
| LVS: OUTP and OUTN shorted | with the links moved, the via stack of a small weight's output strap landed on a COM link | output via stack at least 1.5 µm from the middle, the strap drawn out to it |
| metal2 and via1 spacing in the channels (224 and 37 errors) | via pads 0.38 µm tall on tracks 0.5 µm apart left 0.12 µm between neighbouring tracks, and a column could land 0.3 µm from a drop of its own net | tracks 0.52 µm apart; a column that lands next to its own net's drop joins it in metal2 with no second via1 |
| metal3 spacing in the NS fan | one tile's NS riser started one fan track above another cell's grid bus, 0.6 µm apart with 0.5 µm pads | the riser's track is put two tracks above that bus's track |
| no metal3 column left for QC | the columns were kept clear of every metal2 drop of a group's top row, which leaves no room in a flop | the nets with a column take a group's lowest tracks, so only drops to still lower tracks can pass a column's via |

The cell branch's sizes (multiplexers at 2.52 and 1.68 µm, commit 9c9312f)
stopped the script twice more before the run of commit 24bd96a passed.

| Failure | Cause | Fix |
|---|---|---|
| the script stopped: a metal2 drop passes the QA column | the columns were placed and the tracks packed in turn, and with the wider multiplexers the two did not settle in four rounds | a column net's track is reserved over the span of all its pins, so the packing no longer depends on where the column lands |
| the script stopped: no column left for QB inside its span | the drops and the other columns left no room between QB's pins | a column that finds no room inside its span may land outside it; its span is widened and the tracks are packed again |
| na, nb, pa and pb at 1.0 to 1.6 fF, four times their wiring with the earlier sizes | the rows broke the diffusion wherever two neighbours differed in width, so each stack node became two contacts joined on a track | the diffusion steps inside the shared contact, and a node that joins only its two devices has no contact; the nodes are at 0.2 fF |

Drawing the flops and the WCK inverter at standard-cell density (commits
c4c7011 to 2f06430) stopped the script once, and four runs failed DRC or LVS
before the runs that passed. The last two rows were found on a scratch copy
whose netlist had wider and longer flop devices, to check that the placement
follows the sizes.

| Failure | Cause | Fix |
|---|---|---|
| the script stopped: a metal2 drop passes the column of XP | with the flop outputs as column nets of the multiplexer group, XP and XN no longer took the lowest tracks | XP and XN are placed first and keep the lowest tracks |
| poly contact spacing to p diffusion (licon.9 with psdm.5a, 760 errors) | the pad lanes were 0.275 µm from the rows, which meets the 0.19 µm rule to n diffusion but not the 0.235 µm to p diffusion | lanes 0.32 µm from the rows |
| metal3 spacing between the QBN and XP columns | the output columns were fixed under their multiplexer gates, and a fixed column is not checked against the other fixed ones | the column planner places the output columns inside the span from their strap to their gate |
| metal2 spacing over the p row of the retiming flops | the output jogs ran 0.18 µm into the p row, beside the metal2 pads of the clock pads on lane U | jogs 0.2 and 0.72 µm into the p row |
| metal1 spacing and metal1 enclosure of mcon at the WCK inverter | the WCKB strap was contacted on the gap's metal1 line with a 0.23 µm square, 0.09 µm from the inverter's own pad | the inverter's pad on lane U, and WCKB contacted on lane L with 0.06 µm of metal1 past the mcon lengthwise |
| psdm width and li1 spacing at the centre taps | slice rows 0.6 µm apart brought the IN contact's li1 within 0.1 µm of the source contacts | rows 0.7 µm apart and a flat li1 pad on the IN contact |
| LVS with wider devices: QC split from flops A and B | QC's li1 ended at the edge of the widest n device, short of a narrower contact's strap | QC runs from gap edge to gap edge |
| metal2 spacing with wider devices | the pads of two outputs at the two jog heights, 0.48 µm apart, met where their columns came close | jog heights 0.52 µm apart |
