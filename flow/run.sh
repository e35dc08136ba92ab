#!/usr/bin/env bash
set -euo pipefail
root=$(pwd)
work=$root/build/flow
design=sram256_cal

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: FLOW_HOME does not point at ORFS" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] || { echo "flow: no sky130_fd_sc_hd under PDK_ROOT" >&2; exit 1; }
for tool in openroad yosys klayout; do
  command -v $tool >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done

rm -rf "$work"
mkdir -p "$work"

# the kit's DRC deck on one thread
deck=$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc
grep -q '^threads(4)$' "$deck" || { echo "flow: $deck no longer sets threads(4)" >&2; exit 1; }
sed 's/^threads(4)$/threads(1)/' "$deck" > "$work/sky130hd.lydrc"

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" CAL_ROOT="$root" \
  KLAYOUT_DRC_FILE="$work/sky130hd.lydrc" NUM_CORES=2 finish drc > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log" >&2; echo "flow: ORFS failed, log in $work/flow.log" >&2; exit 1; }

reports=$work/reports/sky130hd/$design/base
python3 "$root/benches/flow_report.py" "$work/logs/sky130hd/$design/base/5_2_route.log" "$reports/6_finish.rpt" \
  "$reports/6_corner_slack.rpt" "$reports/6_drc.lyrdb" "$work/results/sky130hd/$design/base/6_final.sdc"
