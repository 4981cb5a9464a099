#!/bin/bash
# SPDX-License-Identifier: Apache-2.0
# conv through the stock sky130hd flow, then its figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/flow}
work=$out/orfs
rm -rf "$work"
mkdir -p "$work"

# yosys-abc hangs with a long TMPDIR
export TMPDIR=/tmp

TIMEFORMAT="flow: %R s wall, %U s user and %S s system CPU"
time make -C "$work" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" WORK_HOME="$work" \
    > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log"; echo "flow failed" >&2; exit 1; }

setting() {
    make -s -f "$root/flow/config.mk" --eval 'show-%: ; @echo $($*)' "show-$1"
}

# timing one corner at a time, as sign-off reads it, and power at the typical one
export FLOW_RESULTS=$work/results/sky130hd/conv/base
for corner in slow fast typical; do
    case $corner in
        typical) mode=power; liberty=$(setting TYPICAL_LIB_FILE) ;;
        *)       mode=timing; liberty=$(setting "${corner^^}_LIB_FILES") ;;
    esac
    FLOW_LIB=$liberty FLOW_MODE=$mode \
        openroad -exit -no_init "$root/flow/report.tcl" > "$out/${mode}_$corner.txt" 2>&1 \
        || { tail -n 20 "$out/${mode}_$corner.txt"; echo "report at $corner failed" >&2; exit 1; }
done

cd "$root"
SIGNOFF_DIR=$out python3 -m measure.flow
