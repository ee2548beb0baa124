#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh  sar_ctrl through the stock flow, then its figures
# ---------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

root=$(pwd)
work=$root/build/flow
reports=$work/reports/sky130hd/sar_ctrl/base
logs=$work/logs/sky130hd/sar_ctrl/base

# Each run starts clean, so the figures are from this run alone
rm -rf "$work"
mkdir -p "$work"

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES=1 finish > "$work/flow.log" 2>&1 \
  || { tail -n 40 "$work/flow.log"; echo "flow failed; see $work/flow.log"; exit 1; }

python3 flow/figures.py --route-log "$logs/5_2_route.log" --drc "$reports/5_route_drc.rpt" \
  --slack "$reports/slack_corners.rpt"
