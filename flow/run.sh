#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# The flow runs from its own folder, so nothing is written under FLOW_HOME.
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish > flow.log 2>&1; then
  tail -40 flow.log >&2
  exit 1
fi
test -s "$work/results/sky130hd/sar_cal/base/6_final.odb"
