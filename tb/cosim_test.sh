#!/usr/bin/env bash
# Bit map of the cosimulated logic in ngspice

set -u
ROOT="$(cd "$(dirname "$0")/.." && pwd)"
WORK="$ROOT/build/tb/cosim"
LIBRARY="$ROOT/build/cosim/huscal_cosim.so"

if [ ! -f "$LIBRARY" ]; then
    echo "cosim_map: $LIBRARY is missing, build it with rtl/build_cosim.sh" >&2
    exit 1
fi

# Place the deck and the cell with the project root filled in
rm -rf "$WORK"
mkdir -p "$WORK/cells"
sed "s|\$ROOT|$ROOT|g" "$ROOT/cells/huscal_ctrl.spice" > "$WORK/cells/huscal_ctrl.spice"
sed "s|\$ROOT|$WORK|g" "$ROOT/tb/cosim_map.sp" > "$WORK/cosim_map.sp"

echo "cosim_map: running ngspice"
cd "$WORK"
if ! ngspice -b cosim_map.sp > cosim_map.log 2>&1; then
    cat cosim_map.log
    echo "cosim_map: ngspice failed" >&2
    exit 1
fi

# Compare each printed value with its expected value
# Expected words: DP of code 700 is 1400 with the dummy low, CALP holds C9 +15, C7 +9 and C5 +3, CALN holds
# C8 -12 and C6 -5. The C9 measurement nulls at +5.5 cal LSB in role A and -3.5 in role B, so the floors give raw_a
# +5 and raw_b -4 (28 as a 5-bit word), a difference of -9 (55 as a 6-bit word) and the code -4.5 rounded away from
# zero to -5 (21 in sign-magnitude).
failures=0
checks=0
expect() {
    local name="$1" low="$2" high="$3"
    local value
    value=$(grep -E "^$name[[:space:]]+=" cosim_map.log | head -1 | sed -E 's/^[^=]*=[[:space:]]*([-+0-9.eE]+).*/\1/')
    checks=$((checks + 1))
    if [ -z "$value" ]; then
        echo "  $name: no value printed"
        failures=$((failures + 1))
        return
    fi
    if awk -v v="$value" -v lo="$low" -v hi="$high" 'BEGIN { exit !(v >= lo && v <= hi) }'; then
        echo "  $name = $value"
    else
        echo "  $name = $value, expected $low to $high"
        failures=$((failures + 1))
    fi
}

near() {
    expect "$1" "$(awk -v x="$2" 'BEGIN { print x - 0.05 }')" "$(awk -v x="$2" 'BEGIN { print x + 0.05 }')"
}

near data_700 700
near dvalid_cycle15 1.2
near dp_700 1400
near dn_700 647
near calp_700 985347
near caln_700 0
near control_cycle14 4
near control_cycle15 10
near control_cycle2 3
near control_cycle5_low 20
near data_345 345
near dp_345 690
near calp_345 0
near caln_345 49232
near data_high 1023
near data_low 0
near raw_a 5
near raw_b 28
near meas_diff 55
near meas_code 21
near meas_done 1.2
expect clock_to_dvalid_ns 0.2 0.5

echo "cosim_map: $checks checks, $failures failures"
[ "$failures" -eq 0 ]
