#!/usr/bin/env bash
# ============================================================================
# run_flow.sh    stock OpenROAD flow of the decoder and its figures
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")

# Fresh run
# The flow's make rules do not follow the configuration, so every run starts
# from synthesis.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" \
        > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "run_flow: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# Figures
python3 flow/read_reports.py "$work"
