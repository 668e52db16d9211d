* Floorplan estimate of the cell tile's wiring at its budget (Nahanni-TX architecture, section Layout), until the tile's extraction replaces it
* Values are the wiring alone, to VSSL. nahanni/cell_wires.py multiplies each by cell_wire_scale (default 1).
* Inner logic nets: a third of the net's device load (gates and junctions at tt, 0.95 fF/um of gate at L = 0.15,
* 8.4 fF/um2 for the long keepers, 0.6 fF/um of drain), never above 10 fF.
* Switch gates and dummy gates: a third of their fingers' gate capacitance, 0.55 fF a 1.8/0.15 finger.

* subckt retime_flop
cw_m m VSSL 0.8f
cw_mb mb VSSL 5.2f
cw_s s VSSL 1.2f
cw_t t VSSL 5.3f

* subckt steer_mux
cw_pa pa VSSL 0.85f
cw_na na VSSL 0.85f
cw_pb pb VSSL 0.85f
cw_nb nb VSSL 0.85f

* subckt switch_driver
cw_dummy dummy VSSL {(17-wt)*0.55f}

* subckt dac_cell
cw_wckb WCKB VSSL 0.65f
cw_qc QC VSSL 0.75f
cw_qcn QCN VSSL 0.25f
cw_qa QA VSSL 1.85f
cw_qan QAN VSSL 1.85f
cw_qb QB VSSL 1.85f
cw_qbn QBN VSSL 1.85f
cw_xp XP VSSL 7.0f
cw_xn XN VSSL 7.0f
cw_sp SP VSSL {wt*0.55f}
cw_sn SN VSSL {wt*0.55f}
