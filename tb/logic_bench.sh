#!/usr/bin/env bash
# Logic bench around the real-number model

set -u
set -o pipefail

ROOT="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
WORK="${SIGNOFF_DIR:-$ROOT/build/logic_bench}"
SOURCES=(model/huscal_text.sv model/huscal_model.sv rtl/sar_ctrl.sv rtl/trim_seq.sv rtl/huscal_logic.sv tb/logic_bench.sv)

fail() {
    echo "logic_bench: $1" >&2
    exit 1
}

# Check the tools and the sources
for tool in iverilog vvp; do
    command -v "$tool" > /dev/null || fail "$tool is not installed"
done
for source in "${SOURCES[@]}"; do
    [ -f "$ROOT/$source" ] || fail "missing $source"
done
mkdir -p "$WORK" || fail "cannot make $WORK"
rm -f "$WORK/logic_bench.vvp" "$WORK/logic_bench.log"

# Compile the model first, so that the logic after it takes its timescale
# Drop Icarus's note on constant part selects in always_comb, which is no fault of the sources.
echo "logic_bench: compiling into $WORK"
log="$WORK/compile.log"
if ! iverilog -g2012 -Wall -Wno-timescale -s logic_bench -o "$WORK/logic_bench.vvp" \
    "${SOURCES[@]/#/$ROOT/}" > "$log" 2>&1; then
    grep -v 'sorry: constant selects' "$log" >&2
    fail "compile failed"
fi
grep -v 'sorry: constant selects' "$log" | grep -v '^\s*$' >&2 || true

# Run in the work folder, where the bench writes each die's parameter file
echo "logic_bench: running in $WORK"
log="$WORK/logic_bench.log"
started=$SECONDS
(cd "$WORK" && vvp -n logic_bench.vvp) 2>&1 | tee "$log"
status=$?
echo "logic_bench: the simulation took $((SECONDS - started)) s"
if grep -q '^watchdog:' "$log"; then
    fail "stopped by the cycle watchdog"
fi
[ "$status" -eq 0 ] || fail "the simulation ended with status $status"

# Read the count and the cases
summary=$(grep -E '^bench done: [0-9]+ cases, [0-9]+ failed, [0-9]+ clock cycles$' "$log")
[ "$(printf '%s\n' "$summary" | grep -c .)" -eq 1 ] || fail "the bench printed no single count"
cases=$(echo "$summary" | sed -E 's/^bench done: ([0-9]+) cases.*/\1/')
failed=$(echo "$summary" | sed -E 's/.*cases, ([0-9]+) failed.*/\1/')
passes=$(grep -cE '^case [a-z0-9_]+: pass$' "$log")
misses=$(grep -cE '^case [a-z0-9_]+: fail \(.+\)$' "$log")
lines=$(grep -cE '^case ' "$log")
[ "$cases" -gt 0 ] || fail "the bench ran no case"
[ "$lines" -eq $((passes + misses)) ] || fail "a case line could not be read"
[ "$lines" -eq "$cases" ] || fail "$lines case lines for $cases cases"
[ "$misses" -eq "$failed" ] || fail "$misses failed case lines for a count of $failed"

# List each failed case with its reason
echo "logic_bench: $cases cases, $passes passed"
grep -E '^case [a-z0-9_]+: fail ' "$log" | sed -E 's/^case ([a-z0-9_]+): fail \((.*)\)$/failed: \1, \2/'
echo "failures = $failed"
exit 0
