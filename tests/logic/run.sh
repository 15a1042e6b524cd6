#!/usr/bin/env bash
# Build and run the lep_cal testbench, failing unless every check passes
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out="$root/build/logic"
mkdir -p "$out"

iverilog -g2012 -Wall -o "$out/lep_cal_tb.vvp" \
    "$root/tests/logic/lep_cal_tb.sv" "$root/rtl/lep_cal.sv"
vvp -n "$out/lep_cal_tb.vvp" | tee "$out/lep_cal_tb.log"

# A bench that stops early leaves no summary line, and counts as failed
tail -n 1 "$out/lep_cal_tb.log" | grep -Eq '^[0-9]+ passed, 0 failed$'
