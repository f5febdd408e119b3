#!/bin/sh
# sar_logic through the stock flow

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
cores=${FLOW_CORES:-2}
export FLOW_TIGHTEN_NS=${FLOW_TIGHTEN_NS:-0.4}

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "run_flow: FLOW_HOME does not name a flow" >&2
    exit 1
fi

# Start from an empty run folder
rm -rf "$work"
mkdir -p "$work"

# Run the stages in order
start=$(date +%s)
for stage in synth floorplan place cts route finish; do
    echo "run_flow: $stage"
    if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
            NUM_CORES="$cores" "$stage" >> "$work/flow.log" 2>&1; then
        tail -n 30 "$work/flow.log" >&2
        echo "run_flow: $stage failed, see $work/flow.log" >&2
        exit 1
    fi
done
echo "run_flow: done in $(( $(date +%s) - start )) s"
