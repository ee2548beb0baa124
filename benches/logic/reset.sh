#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# reset.sh  reset test of sar_ctrl in Icarus
# ---------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/../.."

work=${SIGNOFF_DIR:-build/logic/reset}
mkdir -p "$work"
cells=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog

iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s reset_tb -o "$work/reset_tb.vvp" \
  benches/logic/reset_tb.sv rtl/sar_ctrl.sv \
  -l "$cells/primitives.v" -l "$cells/sky130_fd_sc_hd.v"
vvp -n "$work/reset_tb.vvp" | tee "$work/reset.log"
