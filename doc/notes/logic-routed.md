# Routed logic

The logic goes through the stock OpenROAD flow on sky130hd with
`flow/run.sh`, which is the `flow` command bench. The flow runs in
`build/flow` with the settings in `flow/config.mk` and the output window in
`flow/constraint.sdc`. The script then times the routed design at the slow
and fast corners with a 5% derate and runs the routed netlist in the logic's
own testbench. `make logic-plot` draws `doc/plots/logic_layout.png` from the
flow's final GDS.

![nahanni_logic after routing](../plots/logic_layout.png)

The picture was made by `make logic-plot` from the flow run of the RTL and
flow settings of commit 58335af, which this change leaves as they were. It
shows diffusion, poly, local interconnect and metal1 to metal4 of the
54.7 µm square die area.

## Gate-level run

The stock flow writes the routed netlist to
`results/sky130hd/nahanni_logic/base/6_final.v`. We compile it in Icarus
together with the kit's own cell models (`primitives.v` and
`sky130_fd_sc_hd.v` from `libs.ref/sky130_fd_sc_hd/verilog`) with `FUNCTIONAL`
defined and without power pins, and run `tb/nahanni_logic_tb.sv` on it
unchanged apart from one define. Its module has the same name and ports as
the RTL, so the testbench binds to it as it is.

The functional models have no cell delays except an optional one on every
flop (`UNIT_DELAY`). With zero delay everywhere, the order in which the
simulator updates the two clock tree leaves and the flops behind them would
decide whether a flop takes the old or the new data. We set `UNIT_DELAY` to
100 ps, so every clock buffer has settled before any flop output moves. The
testbench then reads the outputs 200 ps later than in the RTL run
(`OUTPUT_DELAY_PS`, 0 by default), after every clock edge and every reset
edge.

This run checks the function of what was routed: synthesis, the buffers and
hold cells that the flow inserts, and the reset values of the flops. It does
not check timing, which the slack figures cover.

The stock flow leaves physical-only cells out of `6_final.v`. As a one-off
check, which the script does not repeat, a netlist written from
`6_final.odb` with them kept (209 fill cells and 30 tap cells, no decap) was
compiled with the same models and passed with the same figures.

The script stops with an error, and prints no figure, if the netlist is
missing, if Icarus fails to compile it, if the simulation fails, or if the
log lacks a count. `nahanni/logic.py` reads the log and has its own tests.

## Results

These figures come from `signoff sim signoff/nahanni.toml flow` with an
empty `build/flow`, on the RTL of commit 58335af.

| Figure | Row | Limit | Value |
|---|---|---|---|
| route_violations | logic_route | at most 0 | 0 |
| setup_slack_ns | logic_setup_slack | at least 0 | 0.956 |
| hold_slack_ns | logic_hold_slack | at least 0 | 0.127 |
| gate_failures | logic_gate_bench (project row) | at most 0 | 0 |
| gate_reset_unknowns | logic_gate_reset (project row) | at most 0 | 0 |

The gate-level step adds about 0.5 s to a flow of about 1.5 minutes. The
same bench took 84 s of wall time before that step was added and 99 s after
it, and the difference is the load of other jobs on the machine.

With the planted thermometer fault (`tests/faults/thermometer_off_by_one.patch`)
applied to a copy of the tree, the same script gave gate_failures = 2152 and
gate_reset_unknowns = 0. The fault entry of the configuration still aims at
the RTL testbench, which is the shorter run.
