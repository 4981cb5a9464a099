#!/bin/bash
# SPDX-License-Identifier: Apache-2.0
# conv's self-checking bench and reset test in Icarus
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$out"

iverilog=${IVERILOG:-$(command -v iverilog)}
vvp=$(dirname "$iverilog")/vvp
sources=("$root/rtl/conv.sv" "$root/rtl/tb/clock_source.sv")

"$iverilog" -g2012 -o "$out/conv_tb.vvp" -s conv_tb "${sources[@]}" \
    "$root/rtl/tb/conv_model.sv" "$root/rtl/tb/conv_tb.sv"
"$iverilog" -g2012 -o "$out/conv_reset_tb.vvp" -s conv_reset_tb "${sources[@]}" \
    "$root/rtl/tb/conv_reset_tb.sv"

# Each bench prints its figure last; a run that stops short prints none.
for bench in conv_tb conv_reset_tb; do
    "$vvp" -n "$out/$bench.vvp" > "$out/$bench.log"
    grep -v '\$finish called' "$out/$bench.log"
    tail -n 2 "$out/$bench.log" | grep -q '\$finish called' \
        || { echo "$bench did not finish" >&2; exit 1; }
done
