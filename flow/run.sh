#!/bin/sh
# qpll_ctrl through the OpenROAD flow
#
# Usage: flow/run.sh [RUN_FOLDER]   (default build/flow; NUM_CORES may be set, default 4)

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
run=${1:-$root/build/flow}
cores=${NUM_CORES:-4}

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow's flow folder}"
for tool in openroad yosys make; do
  command -v "$tool" >/dev/null || { echo "$tool not found" >&2; exit 1; }
done

# Copy the sources and settings into a clean run folder
echo "flow: run folder $run"
rm -rf "$run"
mkdir -p "$run/rtl"
cp "$root"/rtl/qpll_sync.sv "$root"/rtl/qpll_monitor.sv "$root"/rtl/qpll_muldiv.sv "$root"/rtl/qpll_ctrl.sv \
  "$run/rtl/"
cp "$root"/flow/config.mk "$root"/flow/qpll_ctrl.sdc "$root"/flow/*.tcl "$run/"
cd "$run"

# Run the flow to the final report
echo "flow: synthesis to final report on $cores cores"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$run/config.mk" NUM_CORES="$cores" finish

# Estimate the power at typical from the routed layout
echo "flow: power estimate at typical"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$run/config.mk" \
  RUN_SCRIPT="$run/power.tcl" run > "$run/power.log" 2>&1
grep -q '^Total' "$run/reports/ihp-sg13g2/qpll_ctrl/base/qpll_power_typ.rpt" 2>/dev/null ||
  { tail -20 "$run/power.log"; echo "flow: no power report" >&2; exit 1; }
echo "flow: done"
