#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "$0")/.."

corner=${1%%.*}
bench=${1#*.}
log=build/crossings/$corner.$bench.log
mkdir -p build/crossings

signoff sim crossings/crossings.toml "$bench" --corner "$corner" -j 1 --out "build/crossings/$corner/$bench" > "$log" 2>&1
status=$?

# A missed row makes signoff sim exit 1. That is a result to record, so the run fails only when
# the command could not judge: another exit code, a row not measured, or a 1 with no row missed.
rows=$(grep -c '^row ' "$log")
judged=$(grep -cE '^row [a-z0-9_]+, (met|missed) on the schematic: ' "$log")
missed=$(grep -cE '^row [a-z0-9_]+, missed ' "$log")
problem=""
if [ "$status" -gt 1 ]; then
  problem="signoff sim exited $status"
elif [ "$rows" -eq 0 ]; then
  problem="no row was judged"
elif [ "$rows" -ne "$judged" ]; then
  problem="$((rows - judged)) of $rows rows not measured"
elif [ "$status" -eq 1 ] && [ "$missed" -eq 0 ]; then
  problem="signoff sim exited 1 with no row missed"
fi

if [ -n "$problem" ]; then
  echo "crossings: $corner $bench FAILED TO RUN ($problem), see $log" >&2
  exit 1
fi
echo "crossings: $corner $bench ran, $missed of $rows rows missed"
