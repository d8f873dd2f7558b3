#!/usr/bin/env bash
# Stock OpenROAD flow of midlife_ctrl
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)"

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: FLOW_HOME holds no OpenROAD-flow-scripts" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/ihp-sg13g2" ] || { echo "flow: PDK_ROOT holds no ihp-sg13g2" >&2; exit 1; }

# Run every stage afresh into the work folder
echo "flow: running the stock flow in $work"
cd "$work"
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")
"${flow[@]}" clean_all
"${flow[@]}" finish
echo "flow: done"
