#!/usr/bin/env bash
# Shortest benches at the crossings
set -uo pipefail
cd "$(dirname "$0")/.."

CONFIG=benches/crossings.toml
OUT=build/crossings
JOBS=${JOBS:-2}
BENCHES=${BENCHES:-"comparator comp_noise cal_step reset_switch track_step input_leakage converter"}
CROSSINGS=${CROSSINGS:-"ss_cold_typ ff_hot_low sf fs ss_cold_fast_rc ff_hot_slow_rc"}

TABLE_ONLY=0

usage() {
  echo "usage: benches/crossings.sh [-j JOBS] [-b 'BENCH ...'] [-c 'CROSSING ...'] [-t]" >&2
  echo "  -t: no runs, only the table from the logs already in $OUT" >&2
  exit 2
}

while getopts "j:b:c:th" option; do
  case "$option" in
    t) TABLE_ONLY=1 ;;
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

if [ "$TABLE_ONLY" = 0 ]; then
  rm -f "$OUT"/*.rc
  printf '%s\n' "${runs[@]}" | xargs -P "$JOBS" -L 1 bash -c 'run_one "$0" "$1"'
fi

# Collect the figures into one table
/usr/bin/python3 - "$CONFIG" "$OUT" "${runs[@]}" <<'EOF'
import fnmatch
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

# Rows listed as open in signoff/pending, such as those of blocks not built yet
open_rows = []
for line in Path("signoff/pending").read_text().splitlines():
    key = line.split()[0] if line.strip() else ""
    if key.count(":") == 2 and key.split(":")[1] == "spec":
        open_rows.append(key.split(":")[2])

# A figure line may carry the row's at settings after the crossing: "BENCH CROSSING vdd=1.08: ..."
FIGURES = re.compile(r"^(\S+) (\S+)((?: \S+=\S+)*): (.*)$")
PAIR = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")
ROW = re.compile(r"^row (\S+), (met|missed|not measured)\b[^:]*: (.*)$")

lines = ["| Bench | Crossing | Figures of the nominal run | Rows missed (any run, samples too) | Status |",
         "|---|---|---|---|---|"]
failed = misses = 0
for run in runs:
    bench, crossing = run.split()
    name = f"{bench}-{crossing}"
    log = out / f"{name}.log"
    rc_file = out / f"{name}.rc"
    text = log.read_text() if log.exists() else ""
    status = int(rc_file.read_text()) if rc_file.exists() else None

    # Figures printed by the nominal run
    values = {}
    for line in text.splitlines():
        found = FIGURES.match(line)
        if found and found[1] == bench and found[2] == crossing:
            pairs = [PAIR.match(item.strip()) for item in found[4].split(", ")]
            if all(pairs):
                values.update((pair[1], pair[2]) for pair in pairs)

    # Verdicts that signoff printed for the rows
    missed, unmeasured, waiting = [], [], []
    for line in text.splitlines():
        found = ROW.match(line)
        if not found:
            continue
        listed = any(fnmatch.fnmatch(found[1], row) for row in open_rows)
        if found[2] == "missed":
            missed.append(f"{found[1]}{' (listed)' if listed else ''}: {found[3]}")
        elif found[2] == "not measured":
            (waiting if listed else unmeasured).append(found[1])

    # A run failed when it printed no figures, a row went unmeasured that is not listed, or signoff stopped
    problems = []
    if status is None:
        problems.append("no exit status")
    elif status not in (0, 1) or (status == 1 and not missed):
        problems.append(f"signoff exit {status}")
    if not values:
        problems.append("no figures")
    if unmeasured:
        problems.append("not measured: " + ", ".join(unmeasured))

    misses += len(missed)
    if problems:
        failed += 1
        verdict = f"FAILED ({'; '.join(problems)}; see {log})"
    else:
        verdict = "ran"
    if waiting:
        verdict += "; not measured, open in signoff/pending: " + ", ".join(waiting)
    figures_text = ", ".join(f"{figure}={value}" for figure, value in values.items()) or "-"
    lines.append(f"| {bench} | {crossing} | {figures_text} | {'; '.join(missed) or '-'} | {verdict} |")

summary = out / "summary.md"
text = "# Crossings\n\n" + "\n".join(lines) + "\n"
text += f"\n{len(runs)} runs, {failed} failed, {misses} rows missed.\n"
summary.write_text(text)
print(text, end="")
print(f"crossings: table in {summary}")
sys.exit(1 if failed else 0)
EOF
