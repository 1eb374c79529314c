#!/usr/bin/env bash
# Build the d_cosim library of sar_ctrl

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

# Verilate and link
# vlnggen names its library after the first argument that ends in .v, so a .v file includes the sources.
echo "cosim: running ngspice vlnggen"
printf '`include "%s"\n`include "%s"\n' "$ROOT/rtl/sar_ctrl.sv" "$ROOT/rtl/huscal_cosim.sv" > huscal_cosim.v
ngspice vlnggen -- --top-module huscal_cosim huscal_cosim.v > vlnggen.log 2>&1 || true

# vlnggen exits with 0 after a failed compile, so the library itself is the test.
if [ ! -f huscal_cosim.so ]; then
    cat vlnggen.log
    echo "cosim: vlnggen wrote no library" >&2
    exit 1
fi

# Check the port order that the shim will use
# d_cosim numbers the pins from the most significant bit of the first port listed in these headers.
echo "cosim: checking the port order"
expected_inputs="VL_DATA(,inputs,31,0)"
expected_outputs="VL_DATA(,outputs_3,24,0) VL_DATA(,outputs_2,24,0) VL_DATA(,outputs_1,24,0) VL_DATA(,outputs_0,24,0)"
found_inputs=$(grep '^VL_DATA' huscal_cosim_obj_dir/inputs.h | tr '\n' ' ' | sed 's/ $//')
found_outputs=$(grep '^VL_DATA' huscal_cosim_obj_dir/outputs.h | tr '\n' ' ' | sed 's/ $//')
found_inouts=$(grep -c '^VL_DATA' huscal_cosim_obj_dir/inouts.h || true)
if [ "$found_inputs" != "$expected_inputs" ] || [ "$found_outputs" != "$expected_outputs" ] || [ "$found_inouts" != 0 ]; then
    echo "cosim: unexpected port order" >&2
    echo "  inputs:  $found_inputs" >&2
    echo "  outputs: $found_outputs" >&2
    rm -f huscal_cosim.so
    exit 1
fi

echo "cosim: built $OUT/huscal_cosim.so"
