#!/usr/bin/env bash
# nahanni_logic through the stock flow, then its routing, slack and gate-level figures
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$root/build/flow"
mkdir -p "$work"
cd "$work"

export NAHANNI_ROOT="$root"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export TMPDIR=/tmp
cores="$(nproc)"

if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES="$cores" > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  echo "error: the flow failed, see $work/flow.log" >&2
  exit 1
fi

# routing violations from the detailed router's report
report="reports/sky130hd/nahanni_logic/base/5_route_drc.rpt"
[ -f "$report" ] || { echo "error: no routing report $report" >&2; exit 1; }
echo "route_violations = $(grep -c 'violation type' "$report" || true)"

# worst slack over the slow and fast corners
libs="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
setup=""
hold=""
for corner in slow:sky130_fd_sc_hd__ss_n40C_1v60 fast:sky130_fd_sc_hd__ff_100C_1v95; do
  name="${corner%%:*}"
  log="timing_$name.log"
  if ! TIMING_CORNER="$name" TIMING_LIB="$libs/${corner#*:}.lib" \
      openroad -exit -no_init "$root/flow/figures.tcl" > "$log" 2>&1; then
    tail -n 30 "$log" >&2
    echo "error: timing at the $name corner failed" >&2
    exit 1
  fi
  grep -E "^slack_${name}_(setup|hold)_ns = " "$log"
  s=$(sed -n "s/^slack_${name}_setup_ns = //p" "$log")
  h=$(sed -n "s/^slack_${name}_hold_ns = //p" "$log")
  [ -n "$s" ] && [ -n "$h" ] || { echo "error: no slack printed at the $name corner" >&2; exit 1; }
  setup=$(python3 -c "print(min(float(x) for x in '$setup $s'.split()))")
  hold=$(python3 -c "print(min(float(x) for x in '$hold $h'.split()))")
done
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"

# Routed netlist in the logic's own testbench, with the kit's functional cell
# models. Each flop gets 100 ps from clock to output (UNIT_DELAY is in ns),
# because with zero delay the order of events in the clock tree would decide
# what a flop captures. The testbench reads its outputs 200 ps later to match.
netlist="results/sky130hd/nahanni_logic/base/6_final.v"
[ -s "$netlist" ] || { echo "error: no routed netlist $netlist" >&2; exit 1; }
models="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
mkdir -p gate
if ! iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.1 -DOUTPUT_DELAY_PS=200 -o gate/nahanni_logic_tb.vvp \
    "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$netlist" "$root/tb/nahanni_logic_tb.sv" \
    > gate/compile.log 2>&1; then
  tail -n 30 gate/compile.log >&2
  echo "error: the gate-level testbench did not compile" >&2
  exit 1
fi
if ! vvp -n gate/nahanni_logic_tb.vvp > gate/sim.log 2>&1; then
  tail -n 30 gate/sim.log >&2
  echo "error: the gate-level simulation failed" >&2
  exit 1
fi

if ! PYTHONPATH="$root" python3 -m nahanni.logic gate/sim.log --prefix gate_; then
  tail -n 30 gate/sim.log >&2
  exit 1
fi
