#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# bench.sh  logic bench of sar_ctrl around the column model
# ---------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/../.."

work=${SIGNOFF_DIR:-build/logic/bench}
mkdir -p "$work"
cells=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog

iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s bench_tb -o "$work/bench_tb.vvp" \
  benches/logic/bench_tb.sv model/column_model.sv model/column_analog.sv rtl/sar_ctrl.sv \
  -l "$cells/primitives.v" -l "$cells/sky130_fd_sc_hd.v"
vvp -n "$work/bench_tb.vvp" | tee "$work/bench.log"
