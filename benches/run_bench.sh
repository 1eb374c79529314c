#!/usr/bin/env bash
# Run one bench with its progress

set -u
if [ $# -lt 3 ]; then
    echo "usage: benches/run_bench.sh BENCH CORNER OUT [signoff sim options]" >&2
    exit 2
fi
bench="$1"
corner="$2"
out="$3"
shift 3
signoff="${SIGNOFF:-signoff}"
log="$out/spec/$bench/$corner/command.log"
summary="$out.summary"

# Start the run and follow the bench's own log
# signoff sim prints its table only at the end, and a transistor bench runs for many minutes.
rm -rf "$out"
mkdir -p "$(dirname "$out")"
echo "== $bench at $corner, runs in $out/spec/$bench/$corner"
"$signoff" sim signoff/huscal.toml "$bench" --corner "$corner" --out "$out" "$@" > "$summary" 2>&1 &
pid=$!
while kill -0 "$pid" 2> /dev/null && [ ! -f "$log" ]; do
    sleep 1
done
if [ -f "$log" ]; then
    tail -n +1 -f --pid="$pid" "$log"
fi
wait "$pid"
status=$?

# Print the figures and the verdict
echo "== figures"
cat "$summary"
if [ "$status" -eq 0 ]; then
    echo "== every row of $bench at $corner met"
else
    echo "== signoff sim exited with $status: a row above is marked missed or not measured (a listed miss counts too)"
fi
exit "$status"
