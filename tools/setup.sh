#!/usr/bin/env bash
# Python packages for the measurement code and its tests; the EDA tools must already be on PATH.
set -euo pipefail
cd "$(dirname "$0")/.."

python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

missing=0
for tool in ngspice xschem magic iverilog vvp signoff make patch; do
  if ! command -v "$tool" >/dev/null; then
    echo "setup: $tool is not on PATH" >&2
    missing=1
  fi
done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "setup: PDK_ROOT has no sky130A" >&2; missing=1; }
exit $missing
