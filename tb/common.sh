# Icarus helpers for the logic tests

ROOT="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
BUILD="$ROOT/build/tb"
mkdir -p "$BUILD"

# Compile one bench around sar_ctrl and the array model
# Drop the Icarus note that an always_comb block with a constant part select is sensitive to the whole vector,
# because those blocks are pure functions of their inputs. sar_ctrl takes the timescale of the model before it.
compile_bench() {
    local name="$1"
    local log="$BUILD/$name.compile.log"
    if ! iverilog -g2012 -Wall -Wno-timescale -I "$ROOT/tb" -o "$BUILD/$name.vvp" \
        "$ROOT/tb/array_model.sv" "$ROOT/rtl/sar_ctrl.sv" "$ROOT/tb/$name.sv" > "$log" 2>&1; then
        grep -v 'sorry: constant selects' "$log" >&2
        echo "compile of $name failed" >&2
        return 1
    fi
    grep -v 'sorry: constant selects' "$log" | grep -v '^\s*$' >&2 || true
    return 0
}

# Compile one bench around the logic top and the array model
compile_logic_bench() {
    local name="$1"
    local log="$BUILD/$name.compile.log"
    if ! iverilog -g2012 -Wall -Wno-timescale -I "$ROOT/tb" -s "$name" -o "$BUILD/$name.vvp" \
        "$ROOT/tb/array_model.sv" "$ROOT/rtl/sar_ctrl.sv" "$ROOT/rtl/trim_seq.sv" "$ROOT/rtl/huscal_logic.sv" \
        "$ROOT/tb/$name.sv" > "$log" 2>&1; then
        grep -v 'sorry: constant selects' "$log" >&2
        echo "compile of $name failed" >&2
        return 1
    fi
    grep -v 'sorry: constant selects' "$log" | grep -v '^\s*$' >&2 || true
    return 0
}
