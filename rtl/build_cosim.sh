#!/usr/bin/env bash
# Build the d_cosim libraries of huscal_logic and sar_ctrl

set -euo pipefail

ROOT="$(cd "$(dirname "$0")/.." && pwd)"
OUT="$ROOT/build/cosim"
export TMPDIR=/tmp

# Start from an empty folder
# vlnggen refuses to run where an inputs.h is left from an earlier build.
echo "cosim: cleaning $OUT"
rm -rf "$OUT"
mkdir -p "$OUT"
cd "$OUT"

# Verilate and link one wrapper, then check its port order
# vlnggen names its library after the first argument that ends in .v, so a .v file includes the sources. d_cosim
# numbers the pins from the most significant bit of the first port listed in the headers that vlnggen writes.
build() {
    local name="$1" expected_inputs="$2" expected_outputs="$3"
    shift 3
    echo "cosim: running ngspice vlnggen for $name"
    : > "$name.v"
    for source in "$@"; do
        printf '`include "%s"\n' "$source" >> "$name.v"
    done
    ngspice vlnggen -- --top-module "$name" "$name.v" > "$name.vlnggen.log" 2>&1 || true

    # vlnggen exits with 0 after a failed compile, so the library itself is the test.
    if [ ! -f "$name.so" ]; then
        cat "$name.vlnggen.log"
        echo "cosim: vlnggen wrote no library for $name" >&2
        return 1
    fi

    echo "cosim: checking the port order of $name"
    local found_inputs found_outputs found_inouts
    found_inputs=$(grep '^VL_DATA' "${name}_obj_dir/inputs.h" | tr '\n' ' ' | sed 's/ $//')
    found_outputs=$(grep '^VL_DATA' "${name}_obj_dir/outputs.h" | tr '\n' ' ' | sed 's/ $//')
    found_inouts=$(grep -c '^VL_DATA' "${name}_obj_dir/inouts.h" || true)
    if [ "$found_inputs" != "$expected_inputs" ] || [ "$found_outputs" != "$expected_outputs" ] || [ "$found_inouts" != 0 ]; then
        echo "cosim: unexpected port order of $name" >&2
        echo "  inputs:  $found_inputs" >&2
        echo "  outputs: $found_outputs" >&2
        rm -f "$name.so"
        return 1
    fi
    echo "cosim: built $OUT/$name.so"
}

# Logic top of the macro
build huscal_cosim "VL_DATA(,inputs,28,0)" \
    "VL_DATA(,outputs_5,21,0) VL_DATA(,outputs_4,24,0) VL_DATA(,outputs_3,24,0) VL_DATA(,outputs_2,24,0) VL_DATA(,outputs_1,24,0) VL_DATA(,outputs_0,24,0)" \
    "$ROOT/rtl/sar_ctrl.sv" "$ROOT/rtl/trim_seq.sv" "$ROOT/rtl/huscal_logic.sv" "$ROOT/rtl/huscal_cosim.sv"

# SAR register alone, which the MSB trim bench drives directly
build sar_ctrl_cosim "VL_DATA(,inputs,31,0)" \
    "VL_DATA(,outputs_3,24,0) VL_DATA(,outputs_2,24,0) VL_DATA(,outputs_1,24,0) VL_DATA(,outputs_0,24,0)" \
    "$ROOT/rtl/sar_ctrl.sv" "$ROOT/rtl/sar_ctrl_cosim.sv"
