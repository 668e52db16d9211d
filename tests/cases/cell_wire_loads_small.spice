* Floorplan estimate for the tests of the cell wiring builder
* nahanni/cell_wires.py multiplies each value by cell_wire_scale

* subckt dac_cell
cw_sp SP VSSL {wt*0.55f}
cw_com COM VSS 2f

* subckt slice
cw_out OUT VSSL 1.5e-15
