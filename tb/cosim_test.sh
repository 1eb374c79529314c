#!/usr/bin/env bash
# Bit maps of the cosimulated logic in ngspice

set -u
ROOT="$(cd "$(dirname "$0")/.." && pwd)"
WORK="$ROOT/build/tb/cosim"

for library in huscal_cosim sar_ctrl_cosim; do
    if [ ! -f "$ROOT/build/cosim/$library.so" ]; then
        echo "cosim_map: build/cosim/$library.so is missing, build it with rtl/build_cosim.sh" >&2
        exit 1
    fi
done

# Place the decks and the cells with the project root filled in
rm -rf "$WORK"
mkdir -p "$WORK/cells"
for cell in huscal_logic huscal_ctrl; do
    sed "s|\$ROOT|$ROOT|g" "$ROOT/cells/$cell.spice" > "$WORK/cells/$cell.spice"
done
for deck in cosim_map cosim_ctrl_map; do
    sed "s|\$ROOT|$WORK|g" "$ROOT/tb/$deck.sp" > "$WORK/$deck.sp"
done

failures=0
checks=0
log=""

# Run one deck in its own ngspice
# Both libraries export the same Verilator class names, and one process that loads both crashes.
run_deck() {
    local deck="$1"
    log="$WORK/$deck.log"
    echo "cosim_map: running ngspice on $deck.sp"
    if ! (cd "$WORK" && ngspice -b "$deck.sp" > "$log" 2>&1); then
        cat "$log"
        echo "cosim_map: ngspice failed on $deck.sp" >&2
        return 1
    fi
    return 0
}

# Compare a printed value of the current deck with its expected range
expect() {
    local name="$1" low="$2" high="$3"
    local value
    value=$(grep -E "^$name[[:space:]]+=" "$log" | head -1 | sed -E 's/^[^=]*=[[:space:]]*([-+0-9.eE]+).*/\1/')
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

# Logic top
# Expected words: DP of code 700 is 1400 with the dummy low, CALP holds C9 +15, C7 +9 and C5 +3, CALN holds C8 -12
# and C6 -5. TRIM_OUT stays low through the trim and then reads the same codes in sign-magnitude (C5 3, C6 21, C7 9,
# C8 28, C9 15). TRIM_DONE rises at edge 9759 after reset, 610.09 us: the first role starts at edge 161 and the 192
# pairs take 9596 cycles. Conversions then resume with TRIM_MODE still high. DTH stays 0 in the conversions before
# and after the trim, and steps through all eight levels in it.
# The first edge after reset starts a cycle 15 with RST and PRE (10), so frame 0 starts at the second edge. SELP and
# SELN hold the magnitudes of the positive and the negative codes, as CALP and CALN do in a conversion. The inverted
# word reaches them only at the next frame start, with SELP 12448 (C6 +10, C8 +3) and SELN 1548 (C5 -12, C7 -6),
# and C9 at -0 sets neither side. Trim mode holds both at 0, after TRIM_DONE too.
if run_deck cosim_map; then
    near control_reset 0
    near control_start 10
    near dp_start 0
    near selp_reset 0
    near seln_reset 0
    near selp_start 0
    near seln_start 0
    near selp_700 985347
    near seln_700 49232
    near selp_after_change 985347
    near seln_after_change 49232
    near selp_inverted 12448
    near seln_inverted 1548
    near selp_running 0
    near seln_running 0
    near selp_after_trim 0
    near seln_after_trim 0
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
    near trim_high_running 0
    near trim_done_running 0
    near dth_before_trim 0
    near dth_in_trim 7
    near dth_after_trim 0
    expect trim_done_us 610.04 610.14
    near trim_c5 3
    near trim_c6 21
    near trim_c7 9
    near trim_c8 28
    near trim_c9 15
    near trim_done_end 1.2
    near data_after_trim 123
    expect clock_to_dvalid_ns 0.2 0.5
else
    failures=$((failures + 1))
fi

# sar_ctrl alone, as the MSB trim bench drives it
# The C9 measurement nulls at +5.5 cal LSB in role A and -3.5 in role B, so the floors give raw_a +5 and raw_b -4 (28
# as a 5-bit word), a difference of -9 (55 as a 6-bit word) and the code -4.5 rounded away from zero to -5 (21 in
# sign-magnitude).
if run_deck cosim_ctrl_map; then
    near control_reset 0
    near control_start 10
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
else
    failures=$((failures + 1))
fi

echo "cosim_map: $checks checks, $failures failures"
[ "$failures" -eq 0 ]
