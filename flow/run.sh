#!/usr/bin/env bash
# Logic flow of huscal

set -euo pipefail

ROOT="$(cd "$(dirname "$0")/.." && pwd)"
FLOW="$ROOT/flow"
WORK="${SIGNOFF_DIR:-$ROOT/build/flow}"
mkdir -p "$WORK"
WORK="$(cd "$WORK" && pwd)"
ORFS_WORK="$WORK/orfs"
TIMING_WORK="$WORK/timing"
start=$(date +%s)

fail() {
    echo "flow: $*" >&2
    exit 1
}

orfs() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$FLOW/config.mk" WORK_HOME="$ORFS_WORK" "$@"
}

setting() {
    orfs -s "print-$1" | sed -n "s/^$1: *//p"
}

# Check the tools and the sources
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not name an OpenROAD flow"
for tool in make yosys openroad python3; do
    command -v "$tool" > /dev/null || fail "$tool is not installed"
done
sources=$(setting VERILOG_FILES)
[ -n "$sources" ] || fail "the flow's configuration names no sources"
for source in $sources; do
    [ -f "$source" ] || fail "missing source $source"
done

# Start from empty work folders
rm -rf "$ORFS_WORK" "$TIMING_WORK"
mkdir -p "$ORFS_WORK" "$TIMING_WORK"

# Run the stock flow stage by stage
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage"
    if ! orfs "$stage" > "$ORFS_WORK/$stage.log" 2>&1; then
        tail -n 30 "$ORFS_WORK/$stage.log" >&2
        fail "$stage failed, see $ORFS_WORK/$stage.log"
    fi
done
results=$(setting RESULTS_DIR)
logs=$(setting LOG_DIR)
[ -f "$results/6_final.odb" ] || fail "the flow left no routed layout in '$results'"

# Read the violations that detailed routing left
violations=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
    "$logs/5_2_route.json") || fail "no violation count in $logs/5_2_route.json"
[[ "$violations" =~ ^[0-9]+$ ]] || fail "unreadable violation count '$violations'"
echo "flow: $violations violations after detailed routing"

# Time the routed layout one corner at a time
# Scale the wire capacitance 12% up at the slow corner and 12% down at the fast one.
declare -A capacitance_scale=([slow]=1.12 [fast]=0.88)
for corner in slow fast; do
    echo "flow: timing at the $corner corner"
    library=$(setting "${corner^^}_LIB_FILES")
    [ -f "$library" ] || fail "no single Liberty file for the $corner corner: '$library'"
    if ! TIMING_LIB="$library" TIMING_ODB="$results/6_final.odb" TIMING_SDC="$FLOW/constraint.sdc" \
        TIMING_RULES="$(setting RCX_RULES)" TIMING_SPEF="$TIMING_WORK/$corner.spef" \
        TIMING_C_SCALE="${capacitance_scale[$corner]}" \
        openroad -no_init -no_splash -threads 2 -exit "$FLOW/timing.tcl" > "$TIMING_WORK/$corner.log" 2>&1; then
        tail -n 30 "$TIMING_WORK/$corner.log" >&2
        fail "timing at the $corner corner failed, see $TIMING_WORK/$corner.log"
    fi
    grep '^result ' "$TIMING_WORK/$corner.log" | sed "s/^result /$corner /" >> "$TIMING_WORK/results.txt"
done

# Print the worse corner's figures
python3 - "$TIMING_WORK/results.txt" "$violations" <<'PYTHON' || fail "the timing results are incomplete"
import math
import sys

found = {}
for line in open(sys.argv[1]):
    corner, name, value = line.split()
    found.setdefault(corner, {})[name] = float(value)

# Check each corner
names = ["setup_slack_ns", "hold_slack_ns", "constraints_clean", "max_slew_violations", "max_capacitance_violations",
         "max_fanout_violations", "cell_count", "area_um2"]
for corner in ("slow", "fast"):
    figures = found.get(corner, {})
    missing = [name for name in names if name not in figures]
    if missing:
        sys.exit(f"flow: the {corner} corner gave no {', '.join(missing)}")
    if not all(math.isfinite(figures[name]) for name in names):
        sys.exit(f"flow: the {corner} corner gave an unreadable figure")
    if not all(abs(figures[name]) < 1e6 for name in ("setup_slack_ns", "hold_slack_ns")):
        sys.exit(f"flow: the {corner} corner found no constrained path")
    if figures["constraints_clean"] != 1:
        sys.exit(f"flow: check_setup found unconstrained or unclocked paths at the {corner} corner")
    print(f"flow: {corner} corner, setup slack {figures['setup_slack_ns']:.3f} ns, "
          f"hold slack {figures['hold_slack_ns']:.3f} ns, {figures['max_slew_violations']:.0f} slew, "
          f"{figures['max_capacitance_violations']:.0f} capacitance and "
          f"{figures['max_fanout_violations']:.0f} fanout violations")

# Take the worse slack
print(f"setup_slack_ns = {min(found[corner]['setup_slack_ns'] for corner in ('slow', 'fast')):.3f}")
print(f"hold_slack_ns = {min(found[corner]['hold_slack_ns'] for corner in ('slow', 'fast')):.3f}")
print(f"route_violations = {int(sys.argv[2])}")
print(f"cell_count = {found['slow']['cell_count']:.0f}")
print(f"area_um2 = {found['slow']['area_um2']:.1f}")
PYTHON

echo "flow: done in $(( $(date +%s) - start )) s"
