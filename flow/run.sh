#!/usr/bin/env bash
# nahanni_logic through the stock flow, then its routing and slack figures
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
