#!/usr/bin/env bash
# Sequencer through the stock flow
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

# Build in signoff's run folder when signoff runs the script, so that no two runs share a folder
out=${FLOW_OUT:-$root/build/flow}
if [ -n "${SIGNOFF_DIR:-}" ]; then
    out=$(realpath "$SIGNOFF_DIR")/flow
fi
results=$out/results/ihp-sg13g2/sequencer/base

# Check the tools
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: FLOW_HOME does not hold the OpenROAD flow" >&2; exit 1; }
for tool in openroad yosys klayout python3; do
    command -v "$tool" >/dev/null 2>&1 || { echo "flow: $tool is missing" >&2; exit 1; }
done

# Start from an empty folder, so that no earlier run is read
echo "flow: building the sequencer from rtl/sequencer.sv in $out, warm-up of ${WARMUP_CYCLES:-256} cycles"
rm -rf "$out"
mkdir -p "$out"

# Run the stock flow on two threads
start=$(date +%s)
if ! make -C "$out" -f "$FLOW_HOME/Makefile" --no-print-directory \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" PROJECT_ROOT="$root" \
        NUM_CORES=2 finish > "$out/flow.log" 2>&1; then
    tail -n 30 "$out/flow.log" >&2
    echo "flow: the stock flow failed, log in $out/flow.log" >&2
    exit 1
fi
echo "flow: routed in $(( $(date +%s) - start )) s"

# Time the routed design at both corners
echo "flow: timing the routed design with its parasitics"
FLOW_RESULTS="$results" FLOW_REPORT="$out/report.txt" SEQUENCER_SDC="$root/flow/sequencer.sdc" \
    openroad -no_init -threads 1 -exit flow/report.tcl > "$out/report.log" 2>&1 \
    || { tail -n 30 "$out/report.log" >&2; echo "flow: the timing report failed" >&2; exit 1; }

# Print the figures
python3 flow/figures.py "$out/report.txt" "$out/reports/ihp-sg13g2/sequencer/base/5_route_drc.rpt"
echo "flow: done in $(( $(date +%s) - start )) s"
