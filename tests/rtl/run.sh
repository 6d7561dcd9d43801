#!/usr/bin/env bash
# ==============================================================================
#  run.sh                    run the spora_ctrl testbench
# ==============================================================================

set -euo pipefail
cd "$(dirname "$0")/../.."

test -f build/rtl/spora_ctrl_tb.vvp || { echo "build/rtl/spora_ctrl_tb.vvp missing, run make rtl"; exit 1; }
vvp -n build/rtl/spora_ctrl_tb.vvp | tee build/rtl/spora_ctrl_tb.log

# A testbench that stops early exits 0 without its PASS line.
grep -qx PASS build/rtl/spora_ctrl_tb.log
