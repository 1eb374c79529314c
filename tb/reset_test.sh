#!/usr/bin/env bash
# Reset test of huscal_logic

set -u
source "$(dirname "$0")/common.sh"

echo "compiling reset_tb"
compile_logic_bench reset_tb || exit 1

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
