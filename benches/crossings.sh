#!/usr/bin/env bash
# Shortest benches at the crossings
set -uo pipefail
cd "$(dirname "$0")/.."

CONFIG=benches/crossings.toml
OUT=build/crossings
JOBS=${JOBS:-2}
BENCHES=${BENCHES:-"comparator comp_noise cal_step reset_switch track_step input_leakage converter"}
CROSSINGS=${CROSSINGS:-"ss_cold_typ ff_hot_low sf fs ss_cold_fast_rc ff_hot_slow_rc"}

usage() {
  echo "usage: benches/crossings.sh [-j JOBS] [-b 'BENCH ...'] [-c 'CROSSING ...']" >&2
  exit 2
}

while getopts "j:b:c:h" option; do
  case "$option" in
    j) JOBS=$OPTARG ;;
    b) BENCHES=$OPTARG ;;
    c) CROSSINGS=$OPTARG ;;
    *) usage ;;
  esac
done
[[ "$JOBS" =~ ^[1-9][0-9]*$ ]] || { echo "crossings: jobs must be a positive count, not '$JOBS'" >&2; exit 2; }

# Check the configuration before any run
signoff validate "$CONFIG" || { echo "crossings: $CONFIG is not valid" >&2; exit 2; }
mkdir -p "$OUT"

# List the runs, one bench and crossing a line
runs=()
for bench in $BENCHES; do
  for crossing in $CROSSINGS; do
    runs+=("$bench $crossing")
  done
done
echo "crossings: ${#runs[@]} runs, $JOBS at once, into $OUT"

# Run one bench at one crossing
# Each run uses one core, so JOBS bounds the ngspice processes.
run_one() {
  local bench=$1 crossing=$2
  local name="$bench-$crossing"
  echo "crossings: start $name"
  signoff sim "$CONFIG" "$bench" --corner "$crossing" -j 1 --out "$OUT/$name" >"$OUT/$name.log" 2>&1
  local status=$?
  echo "$status" >"$OUT/$name.rc"
  echo "crossings: done $name (exit $status)"
}
export -f run_one
export CONFIG OUT

rm -f "$OUT"/*.rc
printf '%s\n' "${runs[@]}" | xargs -P "$JOBS" -L 1 bash -c 'run_one "$0" "$1"'

# Collect the figures into one table
/usr/bin/python3 - "$CONFIG" "$OUT" "${runs[@]}" <<'EOF'
import re
import sys
import tomllib
from pathlib import Path

config, out, runs = sys.argv[1], Path(sys.argv[2]), sys.argv[3:]

# Read the rows of the configuration and its includes
figures = {}
pending = [config]
while pending:
    data = tomllib.loads(Path(pending.pop()).read_text())
    includes = data.get("include", [])
    pending += [includes] if isinstance(includes, str) else includes
    for spec in data.get("spec", []):
        figures[spec["name"]] = spec["figure"]

FIGURES = re.compile(r"^(\S+) (\S+): (.*)$")
PAIR = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")
ROW = re.compile(r"^row (\S+), (met|missed|not measured)\b[^:]*: (.*)$")

lines = ["| Bench | Crossing | Figures | Status |", "|---|---|---|---|"]
failed = misses = 0
for run in runs:
    bench, crossing = run.split()
    name = f"{bench}-{crossing}"
    log = out / f"{name}.log"
    rc_file = out / f"{name}.rc"
    text = log.read_text() if log.exists() else ""
    status = int(rc_file.read_text()) if rc_file.exists() else None

    # Figures printed by the run
    values = {}
    for line in text.splitlines():
        found = FIGURES.match(line)
        if found and found[1] == bench and found[2] == crossing:
            pairs = [PAIR.match(item.strip()) for item in found[3].split(", ")]
            if all(pairs):
                values.update((pair[1], pair[2]) for pair in pairs)

    # Verdicts that signoff printed for the rows
    missed, unmeasured = {}, []
    for line in text.splitlines():
        found = ROW.match(line)
        if not found:
            continue
        if found[2] == "missed":
            figure = figures.get(found[1], "").split(".")[-1]
            missed[figure] = f"{found[1]}: {found[3]}"
        elif found[2] == "not measured":
            unmeasured.append(found[1])

    # A run failed when it printed no figures, a row went unmeasured, or signoff stopped
    problems = []
    if status is None:
        problems.append("no exit status")
    elif status not in (0, 1) or (status == 1 and not missed):
        problems.append(f"signoff exit {status}")
    if not values:
        problems.append("no figures")
    if unmeasured:
        problems.append("not measured: " + ", ".join(unmeasured))

    cells = []
    for figure, value in values.items():
        if figure in missed:
            cells.append(f"**{figure}={value}** (misses {missed[figure]})")
            misses += 1
        else:
            cells.append(f"{figure}={value}")
    if problems:
        failed += 1
        verdict = f"FAILED ({'; '.join(problems)}; see {log})"
    else:
        verdict = "ran" if not missed else f"ran, {len(missed)} missed"
    lines.append(f"| {bench} | {crossing} | {', '.join(cells) or '-'} | {verdict} |")

summary = out / "summary.md"
text = "# Crossings\n\n" + "\n".join(lines) + "\n"
text += f"\n{len(runs)} runs, {failed} failed, {misses} figures missing their rows.\n"
summary.write_text(text)
print(text, end="")
print(f"crossings: table in {summary}")
sys.exit(1 if failed else 0)
EOF
