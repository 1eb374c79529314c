#!/usr/bin/env bash
# Reset test of huscal_logic

set -u
source "$(dirname "$0")/common.sh"

# Compile the bench around the logic top and the array model
echo "compiling reset_tb"
log="$BUILD/reset_tb.compile.log"
if ! iverilog -g2012 -Wall -Wno-timescale -I "$ROOT/tb" -s reset_tb -o "$BUILD/reset_tb.vvp" \
    "$ROOT/tb/array_model.sv" "$ROOT/rtl/sar_ctrl.sv" "$ROOT/rtl/trim_seq.sv" "$ROOT/rtl/huscal_logic.sv" \
    "$ROOT/tb/reset_tb.sv" > "$log" 2>&1; then
    grep -v 'sorry: constant selects' "$log" >&2
    echo "compile of reset_tb failed" >&2
    exit 1
fi
grep -v 'sorry: constant selects' "$log" | grep -v '^\s*$' >&2 || true

echo "running reset_tb"
log="$BUILD/reset_tb.log"
if ! vvp -n "$BUILD/reset_tb.vvp" > "$log" 2>&1; then
    cat "$log"
    echo "reset_tb did not run to the end" >&2
    exit 1
fi
cat "$log"
if grep -q '^watchdog:' "$log"; then
    echo "reset_tb was stopped by its watchdog" >&2
    exit 1
fi

# Require exactly one count line
count=$(grep -cE '^unknown_outputs = [0-9]+$' "$log")
if [ "$count" -ne 1 ]; then
    echo "reset_tb printed no unknown_outputs count" >&2
    exit 1
fi
exit 0
