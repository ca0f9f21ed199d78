#!/usr/bin/env bash
# keesar_sar through the stock OpenROAD flow, into one work folder (default build/flow)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
: "${FLOW_HOME:?set FLOW_HOME to the OpenROAD flow folder}"
: "${PDK_ROOT:?set PDK_ROOT to the folder that holds sky130A}"

# The flow's make rules miss a changed config, so every run starts clean.
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# Tools drop stray files in the current folder, so the flow runs inside the work folder.
cd "$work"
start=$SECONDS
make --no-print-directory -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
    > "$work/flow.log" 2>&1 || {
    echo "flow failed: see $work/flow.log" >&2
    tail -n 20 "$work/flow.log" >&2
    exit 1
}
echo "flow finished in $((SECONDS - start)) s: $work"
