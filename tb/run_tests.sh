#!/usr/bin/env bash
# Logic tests

set -u
source "$(dirname "$0")/common.sh"

passed=0
failed=0
misses=()
known=()

record() {
    local name="$1" result="$2"
    if [ "$result" = pass ]; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
        misses+=("$name")
    fi
}

# Run one Icarus bench and count its cases
run_bench() {
    local name="$1" compile="${2:-compile_bench}"
    local log="$BUILD/$name.log"
    echo "== $name"
    if ! "$compile" "$name"; then
        record "$name (compile)" fail
        return
    fi
    if ! vvp -n "$BUILD/$name.vvp" > "$log" 2>&1; then
        cat "$log"
        record "$name (run)" fail
        return
    fi
    cat "$log"
    if grep -q '^watchdog:' "$log"; then
        record "$name (watchdog)" fail
        return
    fi
    if ! grep -q '^bench done' "$log"; then
        record "$name (did not finish)" fail
        return
    fi
    while read -r line; do
        case_name=$(echo "$line" | sed -E 's/^case ([^:]+): .*/\1/')
        if echo "$line" | grep -q ': pass$'; then
            record "$name/$case_name" pass
        else
            record "$name/$case_name" fail
        fi
    done < <(grep -E '^case [^:]+: (pass|fail)' "$log")
    while read -r line; do
        known+=("$name/$(echo "$line" | sed -E 's/^case ([^:]+): .*/\1/')")
    done < <(grep -E '^case [^:]+: miss$' "$log")
    if ! grep -qE '^case ' "$log"; then
        record "$name (no cases)" fail
    fi
}

run_bench conversion_tb
run_bench drive_rule_tb
run_bench measure_tb
run_bench trim_tb compile_logic_bench

# Reset test
echo "== reset_test"
if bash "$ROOT/tb/reset_test.sh" > "$BUILD/reset_test.log" 2>&1; then
    cat "$BUILD/reset_test.log"
    if grep -qE '^unknown_outputs = 0$' "$BUILD/reset_test.log"; then
        record reset_test pass
    else
        record reset_test fail
    fi
else
    cat "$BUILD/reset_test.log"
    record "reset_test (run)" fail
fi

# Synthesis
echo "== synthesis"
if (cd "$ROOT" && yosys -q -l "$BUILD/synth.log" -p "read_slang rtl/sar_ctrl.sv rtl/trim_seq.sv rtl/huscal_logic.sv --top huscal_logic; synth -top huscal_logic; stat" > /dev/null 2>&1); then
    cells=$(sed -n '/^3\. Printing statistics/,$p' "$BUILD/synth.log" | grep -E '^\s+[0-9]+ cells$' | awk '{ print $1 }')
    latches=$(sed -n '/^3\. Printing statistics/,$p' "$BUILD/synth.log" | grep -ciE '\$_(S?R?DLATCH|DLATCH)' || true)
    echo "  huscal_logic: ${cells:-no} cells, $latches latch types"
    if [ -n "$cells" ] && [ "$latches" -eq 0 ]; then
        record synthesis pass
    else
        record synthesis fail
    fi
else
    tail -20 "$BUILD/synth.log"
    record "synthesis (run)" fail
fi

# Lint
echo "== lint"
if (cd "$ROOT" && verilator --lint-only -Wall --top-module huscal_logic rtl/sar_ctrl.sv rtl/trim_seq.sv rtl/huscal_logic.sv > "$BUILD/lint.log" 2>&1); then
    echo "  verilator: no warnings"
    record lint pass
else
    cat "$BUILD/lint.log"
    record lint fail
fi

# Cosimulation libraries and their bit map
echo "== cosim build"
if bash "$ROOT/rtl/build_cosim.sh"; then
    record cosim_build pass
    echo "== cosim_map"
    if bash "$ROOT/tb/cosim_test.sh"; then
        record cosim_map pass
    else
        record cosim_map fail
    fi
else
    record cosim_build fail
    record "cosim_map (no library)" fail
fi

# Summary
for miss in "${known[@]+"${known[@]}"}"; do
    echo "listed miss (does not fail): $miss"
done
for miss in "${misses[@]+"${misses[@]}"}"; do
    echo "miss: $miss"
done
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
