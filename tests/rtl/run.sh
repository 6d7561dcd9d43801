#!/usr/bin/env bash
# ==============================================================================
#  run.sh                    build and run the spora_ctrl testbench
# ==============================================================================

set -euo pipefail
cd "$(dirname "$0")/../.."

mkdir -p build/rtl
iverilog -g2012 -Wall -o build/rtl/spora_ctrl_tb.vvp -s spora_ctrl_tb rtl/*.sv tests/rtl/spora_ctrl_tb.sv
vvp -n build/rtl/spora_ctrl_tb.vvp | tee build/rtl/spora_ctrl_tb.log

# A testbench that stops early exits 0 without its PASS line.
grep -qx PASS build/rtl/spora_ctrl_tb.log
